include = "signoff/sauqpll.limits.toml"

[[bench]]
name = "osc"
command = "python3 benches/osc.py"
cell = ["bias", "mro_cell"]

[[bench]]
name = "model"
command = "python3 benches/modelbench.py"
cell = ["bias", "mro_cell", "cp"]

[[bench]]
name = "loop"
command = "python3 benches/loopbench.py"
cell = ["bias", "mro_cell", "cp"]

[[bench]]
name = "logic"
command = "python3 benches/logic.py"
no_corners = "the controller's RTL runs in Icarus"

[[spec]]
name = "kvco_3p5"
figure = "osc.kvco_3p5_ghz_v"
min = -14.80
max = -4.33
unit = "GHz/V"
about = "signed oscillator gain at 3.5 GHz (oscillator bench, schematic transistors)"
