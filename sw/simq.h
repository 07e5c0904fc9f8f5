#ifndef SIMQ_H
#define SIMQ_H

#include <stdint.h>

/* register addresses */
#define SIMQ_ID 0x00u
#define SIMQ_CTRL 0x04u
#define SIMQ_BAND 0x08u
#define SIMQ_TRIM 0x0Cu
#define SIMQ_STATUS 0x10u
#define SIMQ_TIMING 0x14u
#define SIMQ_LOCK 0x18u

#define SIMQ_ID_VALUE 0x53494D51u

/* CTRL */
#define SIMQ_CTRL_ENABLE (1u << 0)
#define SIMQ_CTRL_START (1u << 1)
#define SIMQ_CTRL_AUTO_RESTART (1u << 2)
#define SIMQ_CTRL_FORCE_BAND (1u << 3)
#define SIMQ_CTRL_FORCE_TRIM (1u << 4)
#define SIMQ_CTRL_IRQ_EN (1u << 5)
#define SIMQ_CTRL_USED 0x0000003Fu

/* BAND */
#define SIMQ_BAND_FORCED_SHIFT 0
#define SIMQ_BAND_FORCED_MASK (0x7u << SIMQ_BAND_FORCED_SHIFT)
#define SIMQ_BAND_FOUND_SHIFT 8
#define SIMQ_BAND_FOUND_MASK (0x7u << SIMQ_BAND_FOUND_SHIFT)
#define SIMQ_BAND_USED (SIMQ_BAND_FORCED_MASK | SIMQ_BAND_FOUND_MASK)

/* TRIM, every code signed 4-bit two's complement */
#define SIMQ_TRIM_FORCED_SHIFT 0
#define SIMQ_TRIM_FORCED_MASK (0xFu << SIMQ_TRIM_FORCED_SHIFT)
#define SIMQ_TRIM_FOUND_SHIFT 8
#define SIMQ_TRIM_FOUND_MASK (0xFu << SIMQ_TRIM_FOUND_SHIFT)
#define SIMQ_TRIM_T0_SHIFT 16
#define SIMQ_TRIM_T0_MASK (0xFu << SIMQ_TRIM_T0_SHIFT)
#define SIMQ_TRIM_T1_SHIFT 24
#define SIMQ_TRIM_T1_MASK (0xFu << SIMQ_TRIM_T1_SHIFT)
#define SIMQ_TRIM_USED (SIMQ_TRIM_FORCED_MASK | SIMQ_TRIM_FOUND_MASK | SIMQ_TRIM_T0_MASK | SIMQ_TRIM_T1_MASK)

/* STATUS, sticky bits cleared by a write of 1 */
#define SIMQ_STATUS_BUSY (1u << 0)
#define SIMQ_STATUS_BAND_DONE (1u << 1)
#define SIMQ_STATUS_TRIM_DONE (1u << 2)
#define SIMQ_STATUS_LOCKED (1u << 3)
#define SIMQ_STATUS_LOL (1u << 4)
#define SIMQ_STATUS_BAND_FAIL (1u << 5)
#define SIMQ_STATUS_TRIM_FAIL (1u << 6)
#define SIMQ_STATUS_CLK_MISSING (1u << 7)
#define SIMQ_STATUS_STICKY 0x000000F6u
#define SIMQ_STATUS_USED 0x000000FFu

/* TIMING */
#define SIMQ_TIMING_SETTLE_SHIFT 0
#define SIMQ_TIMING_SETTLE_MASK (0xFFu << SIMQ_TIMING_SETTLE_SHIFT)
#define SIMQ_TIMING_DECISIONS_SHIFT 8
#define SIMQ_TIMING_DECISIONS_MASK (0xFu << SIMQ_TIMING_DECISIONS_SHIFT)
#define SIMQ_TIMING_DUTY_WAIT_SHIFT 16
#define SIMQ_TIMING_DUTY_WAIT_MASK (0xFFu << SIMQ_TIMING_DUTY_WAIT_SHIFT)

/* LOCK */
#define SIMQ_LOCK_COUNT_SHIFT 0
#define SIMQ_LOCK_COUNT_MASK (0xFFu << SIMQ_LOCK_COUNT_SHIFT)
#define SIMQ_LOCK_LOSS_SHIFT 8
#define SIMQ_LOCK_LOSS_MASK (0xFFu << SIMQ_LOCK_LOSS_SHIFT)

enum simq_error {
    SIMQ_OK = 0,
    SIMQ_ERROR_ID = -1,
    SIMQ_ERROR_BUS = -2,
    SIMQ_ERROR_GARBLED = -3,
    SIMQ_ERROR_BAND = -4,
    SIMQ_ERROR_TRIM = -5,
    SIMQ_ERROR_CLOCK = -6,
    SIMQ_ERROR_TIMEOUT = -7,
    SIMQ_ERROR_ARGUMENT = -8
};

/*
 * read and write return 0, or nonzero where the transfer answered PSLVERR.
 * wait returns after the given number of pclk cycles.
 */
struct simq_host {
    int (*read)(void *context, uint32_t address, uint32_t *value);
    int (*write)(void *context, uint32_t address, uint32_t value);
    void (*wait)(void *context, uint32_t pclk_cycles);
    void *context;
};

struct simq_result {
    uint32_t status;
    uint32_t polls;
    uint32_t band;
    int32_t trim;
    int32_t t0;
    int32_t t1;
};

/*
 * every error but an argument or ID error leaves CTRL at 0, so pd is high, the sequencer is
 * held in reset (preset 1, dcc_en 0, swap 0) and auto_restart and irq_en are off. STATUS
 * keeps its sticky flags and BAND and TRIM their codes for diagnosis. An argument error, or
 * an ID that fails to read or reads wrong, writes nothing.
 *
 * a start that clk8 never took stays pending (CTRL.start reads 1) and runs at the next enable.
 */
int simq_check_id(const struct simq_host *host);
int simq_enable(const struct simq_host *host);
int simq_power_down(const struct simq_host *host);
int simq_start(const struct simq_host *host, uint32_t options);
int simq_wait_lock(const struct simq_host *host, uint32_t polls, uint32_t poll_cycles,
                   struct simq_result *result);
int simq_read_codes(const struct simq_host *host, struct simq_result *result);
int simq_calibrate(const struct simq_host *host, uint32_t options, uint32_t polls,
                   uint32_t poll_cycles, struct simq_result *result);
const char *simq_error_name(int code);

#endif
