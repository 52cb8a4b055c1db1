#include "bringup.h"

#include <stdio.h>

#include "access.h"
#include "regmap.h"
#include "status.h"

#define TRY(call)                       \
    do {                                \
        int result_ = (call);           \
        if (result_ != BRINGUP_OK)      \
            return result_;             \
    } while (0)

static const char *const sampler_names[SAMPLER_COUNT] = {"d0", "d1", "e0", "e1"};

/* COUNTERS */

/* ERROR_LOW first, so that the other three come from its snapshot. */
static int read_counters(unsigned long *errors, unsigned long *bits)
{
    unsigned low, high, bits_low, bits_high;

    TRY(reg_read(REG_ERROR_LOW, &low));
    TRY(reg_read(REG_ERROR_HIGH, &high));
    TRY(reg_read(REG_BITS_LOW, &bits_low));
    TRY(reg_read(REG_BITS_HIGH, &bits_high));
    *errors = (unsigned long)low | (unsigned long)high << 16;
    *bits = (unsigned long)bits_low | (unsigned long)bits_high << 16;
    return BRINGUP_OK;
}

/* CALIBRATION */

static int calibrate(void)
{
    unsigned status = 0, trims[SAMPLER_COUNT];
    unsigned polls = 0;

    TRY(reg_write(REG_CONTROL, CONTROL_CAL_START));
    do {
        TRY(reg_read(REG_STATUS, &status));
        polls++;
    } while (!((status & STATUS_CAL_DONE) && !(status & STATUS_CAL_BUSY)) && polls < CAL_POLLS);

    for (unsigned index = 0; index < SAMPLER_COUNT; index++)
        TRY(reg_read(REG_TRIM_D0 + index, &trims[index]));
    fprintf(stderr, "calibration status=0x%04x polls=%u trims=%u,%u,%u,%u\n", status, polls,
            trims[0], trims[1], trims[2], trims[3]);

    if (!(status & STATUS_CAL_DONE) || (status & STATUS_CAL_BUSY))
        return fail(BRINGUP_CAL_TIMEOUT, "calibration not done after %u STATUS polls (0x%04x)",
                    polls, status);

    char failed[32] = "";
    int length = 0;
    for (unsigned index = 0; index < SAMPLER_COUNT; index++)
        if (status >> (STATUS_CAL_FAIL_SHIFT + index) & 1u)
            length += snprintf(failed + length, sizeof failed - (size_t)length, " %s",
                               sampler_names[index]);
    if (status & STATUS_CAL_TIMEOUT)
        return fail(BRINGUP_CAL_TIMEOUT, "calibration search timed out, failed:%s (0x%04x)",
                    failed, status);
    if (status & STATUS_CAL_FAIL_MASK)
        return fail(BRINGUP_CAL_FAILURE, "sampler beyond the trim range:%s (0x%04x)", failed,
                    status);
    return BRINGUP_OK;
}

/* LOCK */

static int lock(unsigned control)
{
    unsigned status = 0, code;
    unsigned polls = 0;

    TRY(reg_write(REG_CONTROL, control));
    TRY(reg_write(REG_CONTROL, control | CONTROL_COUNT_CLEAR));
    do {
        TRY(reg_read(REG_STATUS, &status));
        polls++;
        if (status & STATUS_NO_TRANSITIONS)
            return fail(BRINGUP_DEAD_INPUT, "no data transitions while locking (0x%04x)", status);
    } while (!(status & STATUS_LOCK) && polls < LOCK_POLLS);

    /* A loop that never locked on random data is a dead input, not a slow loop. Random data
     * gives the checker an error on about half its bits. */
    if (!(status & STATUS_LOCK)) {
        unsigned long errors, bits;
        TRY(read_counters(&errors, &bits));
        if (bits > 0 && 4 * errors >= bits)
            return fail(BRINGUP_DEAD_INPUT, "no lock and random data, %lu errors in %lu bits",
                        errors, bits);
        return fail(BRINGUP_LOCK_TIMEOUT, "no lock after %u STATUS polls, %lu errors in %lu bits",
                    polls, errors, bits);
    }

    /* The read that first shows LOCK clears what acquisition left in the sticky bits. */
    for (unsigned watch = 0; watch < WATCH_POLLS; watch++) {
        TRY(reg_read(REG_STATUS, &status));
        if (status & STATUS_NO_TRANSITIONS)
            return fail(BRINGUP_DEAD_INPUT, "no data transitions after lock (0x%04x)", status);
        if ((status & STATUS_LOSS_OF_LOCK) || !(status & STATUS_LOCK))
            return fail(BRINGUP_LOCK_LOST, "lock lost %u polls after lock (0x%04x)", watch + 1,
                        status);
    }
    TRY(reg_read(REG_CODE, &code));
    fprintf(stderr, "lock polls=%u code=%u\n", polls, code & CODE_MASK);
    return BRINGUP_OK;
}

/* BATHTUB */

static int walk_to(unsigned target)
{
    unsigned code = CODE_COUNT;

    TRY(reg_write(REG_OVERRIDE, target));
    for (unsigned polls = 0; polls < CODE_POLLS; polls++) {
        TRY(reg_read(REG_CODE, &code));
        if ((code & CODE_MASK) == target)
            return BRINGUP_OK;
    }
    return fail(BRINGUP_SWEEP_STALLED, "code %u never reached %u in %u CODE polls",
                code & CODE_MASK, target, CODE_POLLS);
}

static int count_point(unsigned control, unsigned long bits_wanted, unsigned long *errors,
                       unsigned long *bits)
{
    unsigned long limit = bits_wanted / 16 + 64;   /* polls, each at least one 16-bit word */

    TRY(reg_write(REG_CONTROL, control | CONTROL_COUNT_CLEAR));
    for (unsigned long polls = 0; polls < limit; polls++) {
        TRY(read_counters(errors, bits));
        if (*bits >= bits_wanted)
            return BRINGUP_OK;
    }
    return fail(BRINGUP_SWEEP_STALLED, "checker counted %lu of %lu bits in %lu polls", *bits,
                bits_wanted, limit);
}

static int sweep(unsigned control, unsigned long bits_wanted, unsigned *locked)
{
    unsigned code;
    unsigned clean = 0;

    /* The far end has no frequency offset here, so the frozen code stays on the eye. */
    TRY(reg_write(REG_CONTROL, control | CONTROL_FREEZE));
    TRY(reg_read(REG_CODE, &code));
    *locked = code & CODE_MASK;
    TRY(reg_write(REG_OVERRIDE, *locked));
    unsigned frozen = control | CONTROL_FREEZE | CONTROL_OVERRIDE_ENABLE;
    TRY(reg_write(REG_CONTROL, frozen));

    for (int offset = -SWEEP_CODES; offset <= SWEEP_CODES; offset++) {
        unsigned target = (unsigned)((int)*locked + offset + (int)CODE_COUNT) & CODE_MASK;
        unsigned long errors = 0, bits = 0;
        TRY(walk_to(target));
        TRY(count_point(frozen, bits_wanted, &errors, &bits));
        fprintf(stderr, "point code=%u offset=%d errors=%lu bits=%lu\n", target, offset, errors,
                bits);
        clean += errors == 0;
    }

    TRY(walk_to(*locked));
    TRY(reg_write(REG_CONTROL, control));
    if (clean == 0)
        return fail(BRINGUP_DEAD_INPUT, "no error-free code in the sweep of %d codes",
                    2 * SWEEP_CODES + 1);
    return BRINGUP_OK;
}

/* SEQUENCE */

int bringup_run(unsigned long bits_per_point)
{
    unsigned control = CONTROL_CDR_ENABLE | CONTROL_CHECK_ENABLE;
    unsigned locked;

    TRY(calibrate());
    TRY(lock(control));
    TRY(sweep(control, bits_per_point, &locked));
    fprintf(stderr, "done locked=%u points=%d bits_per_point=%lu\n", locked,
            2 * SWEEP_CODES + 1, bits_per_point);
    return BRINGUP_OK;
}
