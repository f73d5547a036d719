import numpy as np


def write_raw(path, time, signals, title="synthetic"):
    """A binary ngspice raw file of one transient plot; signals maps each
    vector's full name, v(node) for a node, to its values."""
    names = ["time"] + list(signals)
    header = [f"Title: {title}", "Date: none", "Plotname: Transient Analysis",
              "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {time.size}",
              "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}"
               for index, name in enumerate(names)]
    header.append("Binary:")
    data = np.column_stack([time] + list(signals.values())).astype("<f8")
    path.write_bytes(("\n".join(header) + "\n").encode() + data.tobytes())
    return path
