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

static int lock(unsigned control, unsigned *locked)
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
    *locked = code & CODE_MASK;
    fprintf(stderr, "lock polls=%u code=%u\n", polls, *locked);
    return BRINGUP_OK;
}

/* DRIFT */

struct drift {
    unsigned code;              /* the loop's code at the last read */
    int position;               /* its movement since the lock, read by read */
    double mean;                /* position smoothed over about SMOOTHING reads */
    int anchor;                 /* position that the sweep's offsets count from */
    int start;                  /* position when the sweep began */
    int largest;                /* movement of largest size over one frozen interval */
    unsigned points;
    unsigned long bits;         /* frozen intervals and the resumes after them */
};

static int nearest(double value)
{
    return value < 0 ? -(int)(0.5 - value) : (int)(value + 0.5);
}

static int magnitude(int value)
{
    return value < 0 ? -value : value;
}

/* Reads CODE and adds its movement since the last read, taken the shorter way round. The
 * loop settles every 32 codes (d0 and d1 swap eyes), so a movement is only known while it
 * stays well inside 16 codes. */
static int follow_code(struct drift *drift)
{
    unsigned code;

    TRY(reg_read(REG_CODE, &code));
    code &= CODE_MASK;
    drift->position += (int)((code - drift->code + CODE_COUNT / 2) & CODE_MASK) - (int)(CODE_COUNT / 2);
    drift->code = code;
    drift->mean += (drift->position - drift->mean) / SMOOTHING;
    return BRINGUP_OK;
}

static double far_end_ppm(int codes, unsigned long bits)
{
    /* the loop lowers the code to follow a far end that runs fast */
    return bits && codes ? -1e6 * codes / ((double)CODE_COUNT / 2 * (double)bits) : 0.0;
}

/* The loop tracks the far end during the probe and CODE is read every few word clocks, so
 * the summed movement has no half-UI ambiguity at any offset the loop can follow. */
static int probe_drift(unsigned long bits_wanted, struct drift *drift)
{
    unsigned long errors, start, bits = 0;
    unsigned long limit = bits_wanted / (16 * (PROBE_READS + 4)) + 64;
    unsigned long polls;
    int first = drift->position;

    TRY(read_counters(&errors, &start));
    for (polls = 0; polls < limit; polls++) {
        for (unsigned read = 0; read < PROBE_READS; read++)
            TRY(follow_code(drift));
        TRY(read_counters(&errors, &bits));
        if (bits - start >= bits_wanted)
            break;
    }
    if (polls == limit)
        return fail(BRINGUP_SWEEP_STALLED, "checker counted %lu of %lu bits in %lu polls",
                    bits - start, bits_wanted, limit);

    int codes = drift->position - first;
    fprintf(stderr, "probe codes=%d bits=%lu ppm=%.2f\n", codes, bits - start,
            far_end_ppm(codes, bits - start));

    /* Dither puts up to 2 codes on each reading, so within the limit the far end moves
     * at most about 6 codes in one point's bits. A frozen interval of up to twice that
     * length then stays short of the 16 codes at which the resumed loop would settle on
     * the neighbouring eye. */
    if (magnitude(codes) > PROBE_LIMIT)
        return fail(BRINGUP_DRIFT, "the loop moved %d codes in %lu bits while tracking, a point "
                    "would drift more than %d", codes, bits - start, PROBE_LIMIT);
    return BRINGUP_OK;
}

static void print_drift(const struct drift *drift)
{
    int codes = drift->position - drift->start;

    fprintf(stderr, "drift codes=%d points=%u bits=%lu largest=%d per_point=%.3f ppm=%.2f\n",
            codes, drift->points, drift->bits, drift->largest,
            drift->points ? (double)codes / drift->points : 0.0, far_end_ppm(codes, drift->bits));
}

static int check_drift(const struct drift *drift, int finished)
{
    /* Until the last point a reading may still owe a few codes of dither. */
    double allowed = DRIFT_LIMIT * drift->points + (finished ? 0 : PROBE_LIMIT);
    int codes = drift->position - drift->start;

    if (magnitude(drift->largest) > MOVE_LIMIT) {
        print_drift(drift);
        return fail(BRINGUP_DRIFT, "the loop moved %d codes after one frozen interval, more "
                    "than %d", drift->largest, MOVE_LIMIT);
    }
    if (magnitude(codes) > allowed) {
        print_drift(drift);
        return fail(BRINGUP_DRIFT, "the far end drifted %d codes over %u points, more than "
                    "%.1f a point", codes, drift->points, DRIFT_LIMIT);
    }
    return BRINGUP_OK;
}

/* BATHTUB */

static int reach(unsigned target)
{
    unsigned code = CODE_COUNT;

    for (unsigned polls = 0; polls < CODE_POLLS; polls++) {
        TRY(reg_read(REG_CODE, &code));
        if ((code & CODE_MASK) == target)
            return BRINGUP_OK;
    }
    return fail(BRINGUP_SWEEP_STALLED, "code %u never reached %u in %u CODE polls",
                code & CODE_MASK, target, CODE_POLLS);
}

static int count_window(unsigned long bits_wanted, unsigned long *errors, unsigned long *bits)
{
    unsigned long limit = bits_wanted / 16 + 64;   /* polls, each at least one 16-bit word */
    unsigned long start_errors, start_bits, now_errors = 0, now_bits = 0;

    TRY(read_counters(&start_errors, &start_bits));
    for (unsigned long polls = 0; polls < limit; polls++) {
        TRY(read_counters(&now_errors, &now_bits));
        if (now_bits - start_bits >= bits_wanted) {
            *errors = now_errors - start_errors;
            *bits = now_bits - start_bits;
            return BRINGUP_OK;
        }
    }
    return fail(BRINGUP_SWEEP_STALLED, "checker counted %lu of %lu bits in %lu polls",
                now_bits - start_bits, bits_wanted, limit);
}

/* One point in a frozen interval of its own: freeze, walk out, count, walk back to the
 * frozen code and let the loop follow the far end again. The counters restart at the
 * freeze and run on through the walks, so the window is the difference of two snapshots.
 * Offsets count from the smoothed code, because the code read at a freeze carries the
 * loop's dither of about a code, which would move each point on its own. The phase keeps
 * the fraction that the whole code leaves out while the far end drifts. */
static int measure_point(unsigned control, int offset, unsigned long bits_wanted,
                         struct drift *drift, unsigned *clean)
{
    unsigned frozen = control | CONTROL_FREEZE;
    unsigned long errors = 0, bits = 0, spent_errors, spent_bits;
    unsigned status;

    TRY(reg_write(REG_CONTROL, frozen | CONTROL_COUNT_CLEAR));
    TRY(follow_code(drift));
    unsigned held = drift->code;
    int first = drift->position;

    double lag = drift->mean - drift->anchor;
    if (lag > ANCHOR_HYSTERESIS || lag < -ANCHOR_HYSTERESIS)
        drift->anchor = nearest(drift->mean);
    unsigned centre = (unsigned)((int)held + drift->anchor - drift->position) & CODE_MASK;
    unsigned target = (unsigned)((int)centre + offset) & CODE_MASK;
    double phase = offset + drift->anchor - drift->mean;   /* codes from the smoothed code */

    TRY(reg_write(REG_OVERRIDE, target));
    TRY(reg_write(REG_CONTROL, frozen | CONTROL_OVERRIDE_ENABLE));
    TRY(reach(target));
    TRY(count_window(bits_wanted, &errors, &bits));
    TRY(reg_write(REG_OVERRIDE, held));
    TRY(reach(held));

    TRY(reg_write(REG_CONTROL, control));
    for (unsigned read = 0; read < SETTLE_READS; read++)
        TRY(follow_code(drift));
    TRY(reg_read(REG_STATUS, &status));
    TRY(read_counters(&spent_errors, &spent_bits));

    int moved = drift->position - first;
    fprintf(stderr, "point code=%u offset=%d phase=%.2f locked=%u moved=%d errors=%lu bits=%lu\n",
            target, offset, phase, centre, moved, errors, bits);
    *clean += errors == 0;
    drift->points++;
    drift->bits += spent_bits;
    if (magnitude(moved) > magnitude(drift->largest))
        drift->largest = moved;

    if (status & STATUS_LOSS_OF_LOCK)
        return fail(BRINGUP_LOCK_LOST, "slip after the point at offset %d (0x%04x)", offset,
                    status);
    return BRINGUP_OK;
}

static int sweep(unsigned control, unsigned long bits_wanted, struct drift *drift)
{
    unsigned clean = 0;

    drift->start = drift->position;
    drift->anchor = nearest(drift->mean);
    for (int offset = -SWEEP_CODES; offset <= SWEEP_CODES; offset++) {
        TRY(measure_point(control, offset, bits_wanted, drift, &clean));
        TRY(check_drift(drift, 0));
    }
    TRY(check_drift(drift, 1));
    print_drift(drift);

    if (clean == 0)
        return fail(BRINGUP_DEAD_INPUT, "no error-free code in the sweep of %d codes",
                    2 * SWEEP_CODES + 1);
    return BRINGUP_OK;
}

/* SEQUENCE */

int bringup_run(unsigned long bits_per_point)
{
    unsigned control = CONTROL_CDR_ENABLE | CONTROL_CHECK_ENABLE;
    struct drift drift = {0};

    TRY(calibrate());
    TRY(lock(control, &drift.code));
    unsigned locked = drift.code;
    TRY(probe_drift(bits_per_point, &drift));
    TRY(sweep(control, bits_per_point, &drift));
    fprintf(stderr, "done locked=%u points=%d bits_per_point=%lu\n", locked,
            2 * SWEEP_CODES + 1, bits_per_point);
    return BRINGUP_OK;
}
