#ifndef BRINGUP_H
#define BRINGUP_H

#define BITS_PER_POINT_DEFAULT 20000ul
#define SWEEP_CODES 32                  /* one UI each side of the locked code */

/* Time-outs in STATUS or CODE polls. Every read takes at least one word clock, so each
 * limit is at least as many word clocks. */
#define CAL_POLLS    4096u              /* twice the logic's 2048 word clocks, so CAL_FAIL names the sampler first */
#define LOCK_POLLS   2048u
#define WATCH_POLLS  128u               /* LOCK held and no slip after LOCK is first read */
#define CODE_POLLS   64u                /* the override walks one code a word clock */

/* DRIFT
 * A frozen interval that drifts by d codes narrows the bathtub by up to d codes, because
 * each point then averages the error rate over d codes of phase. The width row allows
 * +-0.0625 UI (2 codes) for the code steps at the two edges, and drift may take a quarter
 * of it: 0.5 code (1/64 UI) an interval. One interval counts one point, so at 10000 bits
 * a point (about 11,400 bits from freeze to resume in the bringup bench) the sweep holds up
 * to 0.5 / 32 / 11400 = 1.4 ppm. */
#define DRIFT_LIMIT   0.5               /* codes a frozen interval, averaged over the sweep */
#define PROBE_READS   8u                /* CODE reads between counter reads while tracking */
#define PROBE_LIMIT   4                 /* codes over one point's bits with the loop tracking */
#define MOVE_LIMIT    8                 /* codes in one frozen interval */
#define SETTLE_READS  4u                /* CODE reads after the loop resumes */
#define SMOOTHING     8.0               /* CODE reads in the mean that places the offsets */
#define ANCHOR_HYSTERESIS 0.75          /* codes, so that a mean near a half code stays put */

int bringup_run(unsigned long bits_per_point);

#endif
