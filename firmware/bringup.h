/* Loiva bring-up */

#ifndef LOIVA_BRINGUP_H
#define LOIVA_BRINGUP_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* register addresses, 16-bit registers at even byte addresses */
#define LOIVA_CONTROL           0x00u
#define LOIVA_FORCE             0x02u
#define LOIVA_FORCE_TRIM        0x04u
#define LOIVA_BIAS_CYCLES       0x08u
#define LOIVA_TRIM_SAMPLES      0x0au
#define LOIVA_SETTLE_CYCLES     0x0cu
#define LOIVA_COUNT_WINDOW      0x0eu
#define LOIVA_TOLERANCE         0x10u
#define LOIVA_INJECT_CYCLES     0x12u
#define LOIVA_STEP_CYCLES       0x14u
#define LOIVA_CENTRE_LIMIT_LOW  0x16u
#define LOIVA_CENTRE_LIMIT_HIGH 0x18u
#define LOIVA_LOCK_WINDOW       0x1au
#define LOIVA_LOCK_BALANCE      0x1cu
#define LOIVA_END_HOLD          0x1eu
#define LOIVA_STATUS            0x20u
#define LOIVA_BAND              0x22u
#define LOIVA_INTEG_INT         0x24u
#define LOIVA_INTEG_FRAC        0x26u
#define LOIVA_TRIM              0x28u
#define LOIVA_COUNT_LOW         0x2au
#define LOIVA_COUNT_HIGH        0x2cu
#define LOIVA_SEARCH_ERROR      0x2eu

/* CONTROL fields */
#define LOIVA_CONTROL_RUN       0x0001u
#define LOIVA_CONTROL_SKIP      0x0002u
#define LOIVA_CONTROL_TRACK     0x0004u

/* STATUS fields */
#define LOIVA_STATUS_STATE(s)      ((s) & 0x7u)
#define LOIVA_STATUS_LOCK          0x0010u
#define LOIVA_STATUS_STEADY        0x0020u
#define LOIVA_STATUS_LOL           0x0100u
#define LOIVA_STATUS_LOL_CAUSE     0x0200u
#define LOIVA_STATUS_FAIL          0x0800u
#define LOIVA_STATUS_FAIL_CAUSE(s) (((s) >> 12) & 0x7u)

/* fail causes */
#define LOIVA_FAIL_BAND    1u
#define LOIVA_FAIL_LIMIT   2u
#define LOIVA_FAIL_DAC_END 3u
#define LOIVA_FAIL_TRIM    4u

/* The longest start-up at the reset lengths is about 200,000 clk62 cycles, and a status read
 * takes at most 3 of them on the cosimulation master, so this many polls cover it twice over. */
#define BRINGUP_POLL_LIMIT 140000u

/* results */
#define BRINGUP_LOCK      0
#define BRINGUP_FAIL      1
#define BRINGUP_TIMEOUT   2
#define BRINGUP_BUS_ERROR 3

/* bus access, given by the platform; a nonzero return is a slave error */
int loiva_read(uint8_t address, uint16_t *value);
int loiva_write(uint8_t address, uint16_t value);

/* one line of the bring-up report, given by the platform */
void bringup_report(const char *line);

/* start the sequencer, wait for lock and read back the codes */
int bringup_run(uint32_t poll_limit);

#ifdef __cplusplus
}
#endif

#endif
