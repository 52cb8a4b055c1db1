#ifndef STATUS_H
#define STATUS_H

enum bringup_status {
    BRINGUP_OK = 0,
    BRINGUP_USAGE = 2,
    BRINGUP_OUTSIDE_MAP = 3,    /* refused before it reached the bus */
    BRINGUP_BUS_ERROR = 4,
    BRINGUP_CAL_TIMEOUT = 5,
    BRINGUP_CAL_FAILURE = 6,    /* a sampler beyond the trim range */
    BRINGUP_LOCK_TIMEOUT = 7,
    BRINGUP_DEAD_INPUT = 8,
    BRINGUP_PROTOCOL = 9,
    BRINGUP_LOCK_LOST = 10,
    BRINGUP_SWEEP_STALLED = 11,
    BRINGUP_DRIFT = 12          /* the far end drifts too far for a frozen bathtub */
};

/* Prints "error status=N message" on stderr and returns status. */
int fail(int status, const char *format, ...)
#if defined(__GNUC__)
    __attribute__((format(printf, 2, 3)))
#endif
    ;

#endif
