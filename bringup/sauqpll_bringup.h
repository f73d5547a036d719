#ifndef SAUQPLL_BRINGUP_H
#define SAUQPLL_BRINGUP_H

#include <stdint.h>

enum sauqpll_register {
    SAUQPLL_CTRL = 0,
    SAUQPLL_DIV_N = 1,
    SAUQPLL_GAIN = 2,
    SAUQPLL_DRIFT = 3,
    SAUQPLL_STATUS = 4,
    SAUQPLL_BAND = 5,
    SAUQPLL_ICP = 6,
    SAUQPLL_COUNT_VL = 7,
    SAUQPLL_COUNT_VH = 8,
    SAUQPLL_LOSSES = 9,
    SAUQPLL_LOCK_CYCLES = 10
};

/* 1 to 3 are the controller's own STATUS error codes; 6 is its error 3
   with STATUS[7], the bias wait's timeout */
enum sauqpll_result {
    SAUQPLL_OK = 0,
    SAUQPLL_ERR_BAND = 1,
    SAUQPLL_ERR_TRIM = 2,
    SAUQPLL_ERR_LOCK = 3,
    SAUQPLL_ERR_POLL = 4,
    SAUQPLL_ERR_MODULUS = 5,
    SAUQPLL_ERR_BIAS = 6
};

#define SAUQPLL_POLLS 4096u

/* a write when write is nonzero; a read returns the register's contents */
typedef uint16_t (*sauqpll_access_fn)(void *context, uint8_t address, uint8_t write, uint16_t data);

struct sauqpll {
    sauqpll_access_fn access;
    void *context;
};

void sauqpll_init(struct sauqpll *pll, sauqpll_access_fn access, void *context);
int sauqpll_lock(const struct sauqpll *pll, uint8_t n, uint32_t polls);

#endif
