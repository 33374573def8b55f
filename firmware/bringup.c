/* Loiva bring-up routine */

#include <stdio.h>

#include "bringup.h"

static const char *const fail_causes[8] = {
    "none", "band", "centre_limit", "dac_end", "trim_end", "unknown", "unknown", "unknown",
};

static const char *const results[4] = {"lock", "fail", "timeout", "bus_error"};

static char line[160];

/* report a slave error and give up */
static int bus_error(const char *access, uint8_t address)
{
    snprintf(line, sizeof line, "event=bus_error access=%s address=0x%02x", access, (unsigned) address);
    bringup_report(line);
    return BRINGUP_BUS_ERROR;
}

static int finish(int result)
{
    snprintf(line, sizeof line, "event=done result=%s", results[result]);
    bringup_report(line);
    return result;
}

/* read a list of registers, stopping at the first error */
static int read_all(const uint8_t *addresses, uint16_t *values, unsigned count)
{
    unsigned index;

    for (index = 0; index < count; index++) {
        if (loiva_read(addresses[index], &values[index]) != 0)
            return bus_error("read", addresses[index]);
    }
    return 0;
}

int bringup_run(uint32_t poll_limit)
{
    static const uint8_t settings[3] = {LOIVA_CONTROL, LOIVA_COUNT_WINDOW, LOIVA_TOLERANCE};
    static const uint8_t codes[4] = {LOIVA_BAND, LOIVA_INTEG_INT, LOIVA_INTEG_FRAC, LOIVA_TRIM};
    static const uint8_t counts[3] = {LOIVA_COUNT_LOW, LOIVA_COUNT_HIGH, LOIVA_SEARCH_ERROR};
    uint16_t setting[3];
    uint16_t code[4];
    uint16_t count[3];
    uint16_t status = 0;
    uint32_t polls;

    /* check the settings before starting */
    if (read_all(settings, setting, 3) != 0)
        return finish(BRINGUP_BUS_ERROR);
    snprintf(line, sizeof line, "event=start control=0x%04x window=%u band_tolerance=%u fail_tolerance=%u",
             (unsigned) setting[0], (unsigned) setting[1], (unsigned) (setting[2] & 0xffu),
             (unsigned) (setting[2] >> 8));
    bringup_report(line);

    /* start the sequencer */
    if (loiva_write(LOIVA_CONTROL, setting[0] | LOIVA_CONTROL_RUN) != 0)
        return finish(bus_error("write", LOIVA_CONTROL));

    /* poll for lock or failure */
    for (polls = 1; polls <= poll_limit; polls++) {
        if (loiva_read(LOIVA_STATUS, &status) != 0)
            return finish(bus_error("read", LOIVA_STATUS));
        if (status & (LOIVA_STATUS_LOCK | LOIVA_STATUS_FAIL))
            break;
    }

    if (status & LOIVA_STATUS_LOCK) {
        if (read_all(codes, code, 4) != 0)
            return finish(BRINGUP_BUS_ERROR);
        snprintf(line, sizeof line,
                 "event=lock polls=%lu state=%u band=%u integer=%u fraction=%u trim=%u lol=%u",
                 (unsigned long) polls, (unsigned) LOIVA_STATUS_STATE(status), (unsigned) code[0],
                 (unsigned) code[1], (unsigned) code[2], (unsigned) code[3],
                 (status & LOIVA_STATUS_LOL) ? 1u : 0u);
        bringup_report(line);
        return finish(BRINGUP_LOCK);
    }

    if (status & LOIVA_STATUS_FAIL) {
        if (read_all(codes, code, 4) != 0 || read_all(counts, count, 3) != 0)
            return finish(BRINGUP_BUS_ERROR);
        snprintf(line, sizeof line,
                 "event=fail polls=%lu cause=%s state=%u band=%u integer=%u count=%lu window=%u error=%u",
                 (unsigned long) polls, fail_causes[LOIVA_STATUS_FAIL_CAUSE(status)],
                 (unsigned) LOIVA_STATUS_STATE(status), (unsigned) code[0], (unsigned) code[1],
                 ((unsigned long) count[1] << 16) | count[0], (unsigned) setting[1], (unsigned) count[2]);
        bringup_report(line);
        return finish(BRINGUP_FAIL);
    }

    snprintf(line, sizeof line, "event=timeout polls=%lu state=%u", (unsigned long) (polls - 1),
             (unsigned) LOIVA_STATUS_STATE(status));
    bringup_report(line);
    return finish(BRINGUP_TIMEOUT);
}
