#ifndef CLKGEN_H
#define CLKGEN_H

#include <stddef.h>
#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* registers */
#define CLKGEN_CTRL   0u
#define CLKGEN_RATIO  1u
#define CLKGEN_BAND   2u
#define CLKGEN_ICP    3u
#define CLKGEN_STATUS 4u

/* CTRL bits */
#define CLKGEN_START  0x01u
#define CLKGEN_BYPASS 0x02u
#define CLKGEN_MANUAL 0x04u
#define CLKGEN_ENABLE 0x08u

/* STATUS bits */
#define CLKGEN_LOCK        0x01u
#define CLKGEN_LOR         0x02u
#define CLKGEN_CAL_DONE    0x04u
#define CLKGEN_CAL_ERROR   0x08u
#define CLKGEN_ON_BYPASS   0x10u
#define CLKGEN_RING_OK     0x20u
#define CLKGEN_BAD_RATIO   0x40u
#define CLKGEN_REF_PRESENT 0x80u

/* bus calls, each negative on a failed access; wait lets a number of bus_clk cycles pass */
struct clkgen_shim {
    void *context;
    int (*read)(void *context, unsigned address);
    int (*write)(void *context, unsigned address, unsigned value);
    int (*wait)(void *context, unsigned cycles);
};

enum clkgen_status {
    CLKGEN_LOCKED = 0,
    CLKGEN_REFERENCE_RECOVERED,
    CLKGEN_RECALIBRATED,
    CLKGEN_REFUSED_RATIO,
    CLKGEN_CALIBRATION_ERROR,
    CLKGEN_START_TIMEOUT,
    CLKGEN_CALIBRATION_TIMEOUT,
    CLKGEN_LOCK_TIMEOUT,
    CLKGEN_HANDOVER_TIMEOUT,
    CLKGEN_BYPASS_TIMEOUT,
    CLKGEN_NO_REFERENCE,
    CLKGEN_BUS_ERROR,
    CLKGEN_STATUS_COUNT
};

enum clkgen_step {
    CLKGEN_STEP_RATIO = 0,
    CLKGEN_STEP_REFERENCE,
    CLKGEN_STEP_START,
    CLKGEN_STEP_CALIBRATION,
    CLKGEN_STEP_LOCK,
    CLKGEN_STEP_RING,
    CLKGEN_STEP_WATCH,
    CLKGEN_STEP_BYPASS,
    CLKGEN_STEP_COUNT
};

/* waits are counted in bus cycles and time-outs in polls, with defaults for a 50 MHz bus_clk */
struct clkgen_limits {
    unsigned poll_cycles;
    unsigned start_polls;
    unsigned calibration_polls;
    unsigned lock_polls;
    unsigned handover_polls;
    unsigned reference_polls;
    unsigned present_polls;
    unsigned watch_polls;
    unsigned restarts;
    unsigned retries;
};

/* the STATUS that ended each step, the bits the step decided on, and the polls it took */
struct clkgen_entry {
    uint8_t step;
    uint8_t status;
    uint8_t mask;
    uint8_t met;
    uint16_t polls;
};

#define CLKGEN_LOG_ENTRIES 48

struct clkgen_log {
    unsigned count;
    unsigned dropped;
    struct clkgen_entry entries[CLKGEN_LOG_ENTRIES];
};

struct clkgen {
    struct clkgen_shim shim;
    struct clkgen_limits limits;
    struct clkgen_log log;
};

void clkgen_init(struct clkgen *part, const struct clkgen_shim *shim);
struct clkgen_limits clkgen_default_limits(void);

enum clkgen_status clkgen_bring_up(struct clkgen *part, unsigned ratio);
enum clkgen_status clkgen_watch(struct clkgen *part);

const char *clkgen_status_name(int status);
const char *clkgen_step_name(int step);
size_t clkgen_size(void);

#ifdef __cplusplus
}
#endif

#endif
