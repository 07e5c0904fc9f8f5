#include "simq.h"

#include <stddef.h>

#define SIMQ_START_OPTIONS (SIMQ_CTRL_AUTO_RESTART | SIMQ_CTRL_IRQ_EN)

static int host_valid(const struct simq_host *host)
{
    return host != NULL && host->read != NULL && host->write != NULL && host->wait != NULL;
}

static int read_register(const struct simq_host *host, uint32_t address, uint32_t used, uint32_t *value)
{
    uint32_t word = 0;

    if (host->read(host->context, address, &word) != 0)
        return SIMQ_ERROR_BUS;
    if ((word & ~used) != 0)
        return SIMQ_ERROR_GARBLED;
    *value = word;
    return SIMQ_OK;
}

static int write_register(const struct simq_host *host, uint32_t address, uint32_t value)
{
    return host->write(host->context, address, value) != 0 ? SIMQ_ERROR_BUS : SIMQ_OK;
}

static int32_t signed_code(uint32_t code)
{
    return code >= 8u ? (int32_t)code - 16 : (int32_t)code;
}

/* codes first, because a broken bus may refuse the power-down as well */
static int fail(const struct simq_host *host, int code, struct simq_result *result)
{
    (void)simq_read_codes(host, result);
    (void)simq_power_down(host);
    return code;
}

int simq_check_id(const struct simq_host *host)
{
    uint32_t id = 0;

    if (!host_valid(host))
        return SIMQ_ERROR_ARGUMENT;
    if (host->read(host->context, SIMQ_ID, &id) != 0)
        return SIMQ_ERROR_BUS;
    return id == SIMQ_ID_VALUE ? SIMQ_OK : SIMQ_ERROR_ID;
}

int simq_power_down(const struct simq_host *host)
{
    if (!host_valid(host))
        return SIMQ_ERROR_ARGUMENT;
    return write_register(host, SIMQ_CTRL, 0);
}

int simq_enable(const struct simq_host *host)
{
    int code = simq_check_id(host);

    if (code != SIMQ_OK)
        return code;

    /* old sticky flags would end the next wait at once */
    code = write_register(host, SIMQ_STATUS, SIMQ_STATUS_STICKY);
    if (code == SIMQ_OK)
        code = write_register(host, SIMQ_CTRL, SIMQ_CTRL_ENABLE);
    if (code != SIMQ_OK)
        (void)simq_power_down(host);
    return code;
}

int simq_start(const struct simq_host *host, uint32_t options)
{
    int code;

    if (!host_valid(host) || (options & ~SIMQ_START_OPTIONS) != 0)
        return SIMQ_ERROR_ARGUMENT;

    code = write_register(host, SIMQ_STATUS, SIMQ_STATUS_STICKY);
    if (code == SIMQ_OK)
        code = write_register(host, SIMQ_CTRL, SIMQ_CTRL_ENABLE | SIMQ_CTRL_START | options);
    if (code != SIMQ_OK)
        (void)simq_power_down(host);
    return code;
}

int simq_read_codes(const struct simq_host *host, struct simq_result *result)
{
    uint32_t band = 0;
    uint32_t trim = 0;
    int code;

    if (!host_valid(host) || result == NULL)
        return SIMQ_ERROR_ARGUMENT;
    code = read_register(host, SIMQ_BAND, SIMQ_BAND_USED, &band);
    if (code == SIMQ_OK)
        code = read_register(host, SIMQ_TRIM, SIMQ_TRIM_USED, &trim);
    if (code != SIMQ_OK)
        return code;

    result->band = (band & SIMQ_BAND_FOUND_MASK) >> SIMQ_BAND_FOUND_SHIFT;
    result->trim = signed_code((trim & SIMQ_TRIM_FOUND_MASK) >> SIMQ_TRIM_FOUND_SHIFT);
    result->t0 = signed_code((trim & SIMQ_TRIM_T0_MASK) >> SIMQ_TRIM_T0_SHIFT);
    result->t1 = signed_code((trim & SIMQ_TRIM_T1_MASK) >> SIMQ_TRIM_T1_SHIFT);
    return SIMQ_OK;
}

int simq_wait_lock(const struct simq_host *host, uint32_t polls, uint32_t poll_cycles,
                   struct simq_result *result)
{
    uint32_t poll;

    if (!host_valid(host) || result == NULL || polls == 0 || poll_cycles == 0)
        return SIMQ_ERROR_ARGUMENT;
    result->status = 0;
    result->polls = 0;
    result->band = 0;
    result->trim = 0;
    result->t0 = 0;
    result->t1 = 0;

    for (poll = 1; poll <= polls; poll++) {
        uint32_t status = 0;
        int code;

        host->wait(host->context, poll_cycles);
        code = read_register(host, SIMQ_STATUS, SIMQ_STATUS_USED, &status);
        result->polls = poll;
        if (code != SIMQ_OK)
            return fail(host, code, result);
        result->status = status;

        /* a missing clk8 explains every other flag, so it is reported first */
        if (status & SIMQ_STATUS_CLK_MISSING)
            return fail(host, SIMQ_ERROR_CLOCK, result);
        if (status & SIMQ_STATUS_BAND_FAIL)
            return fail(host, SIMQ_ERROR_BAND, result);
        if (status & SIMQ_STATUS_TRIM_FAIL)
            return fail(host, SIMQ_ERROR_TRIM, result);

        /* locked counts only after this run's trim_done, since a lock from before the start can still read */
        if ((status & SIMQ_STATUS_LOCKED) && (status & SIMQ_STATUS_TRIM_DONE)) {
            code = simq_read_codes(host, result);
            return code == SIMQ_OK ? SIMQ_OK : fail(host, code, result);
        }
    }
    return fail(host, SIMQ_ERROR_TIMEOUT, result);
}

int simq_calibrate(const struct simq_host *host, uint32_t options, uint32_t polls,
                   uint32_t poll_cycles, struct simq_result *result)
{
    int code;

    if (!host_valid(host) || result == NULL || polls == 0 || poll_cycles == 0
        || (options & ~SIMQ_START_OPTIONS) != 0)
        return SIMQ_ERROR_ARGUMENT;

    code = simq_check_id(host);
    if (code != SIMQ_OK)
        return code;
    code = simq_start(host, options);
    if (code != SIMQ_OK)
        return code;
    return simq_wait_lock(host, polls, poll_cycles, result);
}

const char *simq_error_name(int code)
{
    switch (code) {
    case SIMQ_OK:
        return "ok";
    case SIMQ_ERROR_ID:
        return "id";
    case SIMQ_ERROR_BUS:
        return "bus";
    case SIMQ_ERROR_GARBLED:
        return "garbled";
    case SIMQ_ERROR_BAND:
        return "band_fail";
    case SIMQ_ERROR_TRIM:
        return "trim_fail";
    case SIMQ_ERROR_CLOCK:
        return "clk_missing";
    case SIMQ_ERROR_TIMEOUT:
        return "timeout";
    case SIMQ_ERROR_ARGUMENT:
        return "argument";
    default:
        return "unknown";
    }
}
