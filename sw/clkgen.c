#include "clkgen.h"

enum poll_result {
    POLL_FAULT = -1,
    POLL_SPENT = 0,
    POLL_MET = 1
};

static const char *const status_names[CLKGEN_STATUS_COUNT] = {
    "locked",
    "reference_recovered",
    "recalibrated",
    "refused_ratio",
    "calibration_error",
    "start_timeout",
    "calibration_timeout",
    "lock_timeout",
    "handover_timeout",
    "bypass_timeout",
    "no_reference",
    "bus_error",
};

static const char *const step_names[CLKGEN_STEP_COUNT] = {
    "ratio",
    "reference",
    "start",
    "calibration",
    "lock",
    "ring",
    "watch",
    "bypass",
};

const char *clkgen_status_name(int status)
{
    if (status < 0 || status >= CLKGEN_STATUS_COUNT)
        return "unknown";
    return status_names[status];
}

const char *clkgen_step_name(int step)
{
    if (step < 0 || step >= CLKGEN_STEP_COUNT)
        return "unknown";
    return step_names[step];
}

size_t clkgen_size(void)
{
    return sizeof(struct clkgen);
}

struct clkgen_limits clkgen_default_limits(void)
{
    struct clkgen_limits limits;

    limits.poll_cycles = 16;
    limits.start_polls = 8;
    limits.calibration_polls = 64;
    limits.lock_polls = 64;
    limits.handover_polls = 16;
    limits.reference_polls = 256;
    limits.present_polls = 8;
    limits.watch_polls = 256;
    limits.restarts = 2;
    limits.retries = 1;
    return limits;
}

void clkgen_init(struct clkgen *part, const struct clkgen_shim *shim)
{
    part->shim = *shim;
    part->limits = clkgen_default_limits();
    part->log.count = 0;
    part->log.dropped = 0;
}

/* bus access */

static void record(struct clkgen *part, enum clkgen_step step, uint8_t status, uint8_t mask,
                   int met, unsigned polls)
{
    struct clkgen_entry *entry;

    if (part->log.count >= CLKGEN_LOG_ENTRIES) {
        part->log.dropped++;
        return;
    }
    entry = &part->log.entries[part->log.count++];
    entry->step = (uint8_t)step;
    entry->status = status;
    entry->mask = mask;
    entry->met = (uint8_t)(met != 0);
    entry->polls = (uint16_t)(polls > 0xffffu ? 0xffffu : polls);
}

static int read_status(struct clkgen *part, uint8_t *status)
{
    int value = part->shim.read(part->shim.context, CLKGEN_STATUS);

    if (value < 0 || value > 0xff)
        return -1;
    *status = (uint8_t)value;
    return 0;
}

static int write_register(struct clkgen *part, unsigned address, unsigned value)
{
    return part->shim.write(part->shim.context, address, value) < 0 ? -1 : 0;
}

static int pause(struct clkgen *part)
{
    return part->shim.wait(part->shim.context, part->limits.poll_cycles) < 0 ? -1 : 0;
}

/* until the bits of mask read value, or with away set, until they read anything else */
static enum poll_result poll(struct clkgen *part, enum clkgen_step step, uint8_t mask, uint8_t value, int away,
                             unsigned polls, uint8_t *status)
{
    unsigned count;

    for (count = 1;; count++) {
        if (read_status(part, status) < 0)
            return POLL_FAULT;
        if (((*status & mask) == value) != (away != 0)) {
            record(part, step, *status, mask, 1, count);
            return POLL_MET;
        }
        if (count >= polls) {
            record(part, step, *status, mask, 0, count);
            return POLL_SPENT;
        }
        if (pause(part) < 0)
            return POLL_FAULT;
    }
}

/* ref_present takes 16 bypass cycles to fall (1.6 us at 10 MHz), so a single read can still
   show a reference that has just gone. The reference counts as back only after present_polls
   reads in a row, which span longer than that. */
static enum poll_result wait_for_reference(struct clkgen *part, uint8_t *status)
{
    unsigned count;
    unsigned present = 0;

    for (count = 1;; count++) {
        if (read_status(part, status) < 0)
            return POLL_FAULT;
        present = (*status & CLKGEN_REF_PRESENT) ? present + 1 : 0;
        if (present >= part->limits.present_polls) {
            record(part, CLKGEN_STEP_REFERENCE, *status, CLKGEN_REF_PRESENT, 1, count);
            return POLL_MET;
        }
        if (count >= part->limits.reference_polls) {
            record(part, CLKGEN_STEP_REFERENCE, *status, CLKGEN_REF_PRESENT, 0, count);
            return POLL_SPENT;
        }
        if (pause(part) < 0)
            return POLL_FAULT;
    }
}

/* calibration */

/* one start, from the write to the output on the ring, with the STATUS that ended it */
static enum clkgen_status calibrate(struct clkgen *part, unsigned control, uint8_t *status)
{
    const uint8_t flags = CLKGEN_CAL_DONE | CLKGEN_CAL_ERROR | CLKGEN_LOCK | CLKGEN_LOR;
    enum poll_result result;

    if (write_register(part, CLKGEN_CTRL, control | CLKGEN_START) < 0)
        return CLKGEN_BUS_ERROR;

    /* the last calibration's flags and lor hold until the reference domain takes the start */
    result = poll(part, CLKGEN_STEP_START, flags, 0, 0, part->limits.start_polls, status);
    if (result == POLL_FAULT)
        return CLKGEN_BUS_ERROR;
    if (result == POLL_SPENT)
        return CLKGEN_START_TIMEOUT;

    /* band search and gain trim */
    result = poll(part, CLKGEN_STEP_CALIBRATION, CLKGEN_CAL_DONE | CLKGEN_CAL_ERROR | CLKGEN_LOR, 0, 1,
                  part->limits.calibration_polls, status);
    if (result == POLL_FAULT)
        return CLKGEN_BUS_ERROR;
    if (result == POLL_SPENT)
        return CLKGEN_CALIBRATION_TIMEOUT;
    if (*status & CLKGEN_LOR)
        return CLKGEN_NO_REFERENCE;
    if (*status & CLKGEN_CAL_ERROR)
        return CLKGEN_CALIBRATION_ERROR;

    result = poll(part, CLKGEN_STEP_LOCK, CLKGEN_LOCK | CLKGEN_LOR, 0, 1, part->limits.lock_polls, status);
    if (result == POLL_FAULT)
        return CLKGEN_BUS_ERROR;
    if (result == POLL_SPENT)
        return CLKGEN_LOCK_TIMEOUT;
    if (*status & CLKGEN_LOR)
        return CLKGEN_NO_REFERENCE;

    /* the logic hands the output to the ring at lock, unless bypass is forced */
    if ((control & CLKGEN_BYPASS) && write_register(part, CLKGEN_CTRL, control & ~CLKGEN_BYPASS) < 0)
        return CLKGEN_BUS_ERROR;
    result = poll(part, CLKGEN_STEP_RING, CLKGEN_ON_BYPASS, 0, 0, part->limits.handover_polls, status);
    if (result == POLL_FAULT)
        return CLKGEN_BUS_ERROR;
    if (result == POLL_SPENT)
        return CLKGEN_HANDOVER_TIMEOUT;
    return CLKGEN_LOCKED;
}

/* A reference lost during calibration ends the sequence with lor, so the start is repeated once
   the reference is back. A reference gap too short to clear ref_present can still end it in
   cal_error after four repeated counts, so a cal_error read with ref_present set is retried. */
static enum clkgen_status calibrate_with_restarts(struct clkgen *part, unsigned control)
{
    enum clkgen_status outcome = CLKGEN_START_TIMEOUT;
    enum poll_result result;
    uint8_t status = 0;
    unsigned restarts = 0;
    unsigned retries = 0;
    unsigned attempt;

    for (attempt = 0; attempt <= part->limits.restarts + part->limits.retries; attempt++) {
        outcome = calibrate(part, control, &status);
        if (outcome == CLKGEN_CALIBRATION_ERROR && (status & CLKGEN_REF_PRESENT) &&
            retries < part->limits.retries) {
            retries++;
            continue;
        }
        if (outcome != CLKGEN_NO_REFERENCE || restarts >= part->limits.restarts)
            return outcome;
        restarts++;
        result = wait_for_reference(part, &status);
        if (result == POLL_FAULT)
            return CLKGEN_BUS_ERROR;
        if (result == POLL_SPENT)
            return CLKGEN_NO_REFERENCE;
    }
    return outcome;
}

/* public calls */

enum clkgen_status clkgen_bring_up(struct clkgen *part, unsigned ratio)
{
    uint8_t status;
    enum poll_result result;

    if (ratio > 0xffu)
        return CLKGEN_REFUSED_RATIO;

    /* a refused ratio leaves RATIO as it was and sets bad_ratio at once, so nothing is started */
    if (write_register(part, CLKGEN_RATIO, ratio) < 0 || read_status(part, &status) < 0)
        return CLKGEN_BUS_ERROR;
    record(part, CLKGEN_STEP_RATIO, status, CLKGEN_BAD_RATIO, !(status & CLKGEN_BAD_RATIO), 1);
    if (status & CLKGEN_BAD_RATIO)
        return CLKGEN_REFUSED_RATIO;

    result = wait_for_reference(part, &status);
    if (result == POLL_FAULT)
        return CLKGEN_BUS_ERROR;
    if (result == POLL_SPENT)
        return CLKGEN_NO_REFERENCE;

    return calibrate_with_restarts(part, CLKGEN_ENABLE);
}

/* A lost lock, from a lost reference or from a drift that the loop cannot follow, is
   recalibrated with the output forced to the bypass clock and confirmed there first. lor has
   already moved it, but after a drift the output is still on a ring that is off frequency.
   A reference that does not come back within reference_polls is reported as no_reference with
   the output left on bypass, and the next call starts again from there. */
enum clkgen_status clkgen_watch(struct clkgen *part)
{
    const uint8_t watched = CLKGEN_LOCK | CLKGEN_LOR | CLKGEN_REF_PRESENT;
    uint8_t status;
    enum poll_result result;
    enum clkgen_status outcome;
    int reference_lost;

    result = poll(part, CLKGEN_STEP_WATCH, watched, CLKGEN_LOCK | CLKGEN_REF_PRESENT, 1,
                  part->limits.watch_polls, &status);
    if (result == POLL_FAULT)
        return CLKGEN_BUS_ERROR;
    if (result == POLL_SPENT)
        return CLKGEN_LOCKED;
    reference_lost = (status & CLKGEN_LOR) || !(status & CLKGEN_REF_PRESENT);

    if (write_register(part, CLKGEN_CTRL, CLKGEN_ENABLE | CLKGEN_BYPASS) < 0)
        return CLKGEN_BUS_ERROR;
    result = poll(part, CLKGEN_STEP_BYPASS, CLKGEN_ON_BYPASS, CLKGEN_ON_BYPASS, 0, part->limits.handover_polls,
                  &status);
    if (result == POLL_FAULT)
        return CLKGEN_BUS_ERROR;
    if (result == POLL_SPENT)
        return CLKGEN_BYPASS_TIMEOUT;

    result = wait_for_reference(part, &status);
    if (result == POLL_FAULT)
        return CLKGEN_BUS_ERROR;
    if (result == POLL_SPENT)
        return CLKGEN_NO_REFERENCE;

    /* bypass stays set through the start, so the output goes back to the ring only once lock
       has been read */
    outcome = calibrate_with_restarts(part, CLKGEN_ENABLE | CLKGEN_BYPASS);
    if (outcome != CLKGEN_LOCKED)
        return outcome;
    return reference_lost ? CLKGEN_REFERENCE_RECOVERED : CLKGEN_RECALIBRATED;
}
