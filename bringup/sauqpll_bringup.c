#include "sauqpll_bringup.h"

#define CTRL_START 0x0001u
#define DIV_N_MASK 0x001fu
#define DIV_N_MIN 8u
#define DIV_N_MAX 31u
#define STATUS_LOCKED 0x0008u
#define STATUS_ERROR_SHIFT 4
#define STATUS_ERROR_MASK 0x0003u
#define STATUS_BIAS_TIMEOUT 0x0080u
#define ERROR_TIMEOUT 3u

static uint16_t read_register(const struct sauqpll *pll, uint8_t address)
{
    return pll->access(pll->context, address, 0, 0);
}

static void write_register(const struct sauqpll *pll, uint8_t address, uint16_t data)
{
    (void)pll->access(pll->context, address, 1, data);
}

void sauqpll_init(struct sauqpll *pll, sauqpll_access_fn access, void *context)
{
    pll->access = access;
    pll->context = context;
}

int sauqpll_lock(const struct sauqpll *pll, uint8_t n, uint32_t polls)
{
    uint32_t used;

    if (n < DIV_N_MIN || n > DIV_N_MAX)
        return SAUQPLL_ERR_MODULUS;

    /* a write to DIV_N restarts the sequence by itself, so the start bit is
       written only when N is already in place */
    if ((read_register(pll, SAUQPLL_DIV_N) & DIV_N_MASK) != n)
        write_register(pll, SAUQPLL_DIV_N, n);
    else
        write_register(pll, SAUQPLL_CTRL, CTRL_START);

    for (used = 0; used < polls; used++) {
        uint16_t status = read_register(pll, SAUQPLL_STATUS);
        uint16_t error = (uint16_t)((status >> STATUS_ERROR_SHIFT) & STATUS_ERROR_MASK);

        if (!(status & STATUS_LOCKED) && error == 0)
            continue;

        /* a reset of the controller returns DIV_N to 16 and runs the
           sequence there, so a verdict counts only with N still in place */
        if ((read_register(pll, SAUQPLL_DIV_N) & DIV_N_MASK) != n) {
            write_register(pll, SAUQPLL_DIV_N, n);
            continue;
        }
        if (error == ERROR_TIMEOUT && (status & STATUS_BIAS_TIMEOUT))
            return SAUQPLL_ERR_BIAS;
        return error ? (int)error : SAUQPLL_OK;
    }
    return SAUQPLL_ERR_POLL;
}
