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

int bringup_run(unsigned long bits_per_point);

#endif
