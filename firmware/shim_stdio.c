#define _POSIX_C_SOURCE 200809L

#include "shim.h"

#include <errno.h>
#include <poll.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>
#include <time.h>
#include <unistd.h>

/*
 * Request on stdout:  "read 0x05" or "write 0x04 0x001f"
 * Reply on stdin:     "ok 0x0025" to a read, "ok" to a write, "error" for a bus error
 */

#define LINE_LENGTH 64

/* An access costs about 3 ms of wall time in the bringup bench (three word clocks of Icarus
 * and the model), and its slowest reply about 20 ms. 500 ms leaves room for a loaded 2-core
 * machine and still ends a silent bus well within a second. */
#define REPLY_DEADLINE_MS 500

/* The reply is read from the descriptor into this buffer, never through stdin's own
 * buffer, so that poll() sees every byte that has not been used yet. */
static char pending[LINE_LENGTH];
static size_t pending_length;

static long milliseconds_since(const struct timespec *start)
{
    struct timespec now;

    clock_gettime(CLOCK_MONOTONIC, &now);
    return (long)(now.tv_sec - start->tv_sec) * 1000 + (now.tv_nsec - start->tv_nsec) / 1000000;
}

static int reply(char *line)
{
    struct timespec start;
    char *end;

    clock_gettime(CLOCK_MONOTONIC, &start);
    while ((end = memchr(pending, '\n', pending_length)) == NULL) {
        if (pending_length == sizeof pending)
            return SHIM_PROTOCOL;

        long left = REPLY_DEADLINE_MS - milliseconds_since(&start);
        if (left <= 0)
            return SHIM_PROTOCOL;
        struct pollfd input = {.fd = STDIN_FILENO, .events = POLLIN};
        int ready = poll(&input, 1, (int)left);
        if (ready < 0 && errno == EINTR)
            continue;
        if (ready <= 0)
            return SHIM_PROTOCOL;

        ssize_t count = read(STDIN_FILENO, pending + pending_length,
                             sizeof pending - pending_length);
        if (count < 0 && errno == EINTR)
            continue;
        if (count <= 0)
            return SHIM_PROTOCOL;
        pending_length += (size_t)count;
    }

    size_t length = (size_t)(end - pending);
    memcpy(line, pending, length);
    line[length] = '\0';
    pending_length -= length + 1;
    memmove(pending, end + 1, pending_length);
    if (strcmp(line, "error") == 0)
        return SHIM_BUS_ERROR;
    return SHIM_OK;
}

static int parse_hex(const char *text, unsigned *value)
{
    if (strncmp(text, "0x", 2) != 0)
        return 0;
    const char *digits = text + 2;
    size_t count = strspn(digits, "0123456789abcdefABCDEF");
    if (count == 0 || count > 4 || digits[count] != '\0')
        return 0;
    *value = (unsigned)strtoul(digits, NULL, 16);
    return 1;
}

int shim_read(unsigned address, unsigned *value)
{
    char line[LINE_LENGTH];

    if (printf("read 0x%02x\n", address) < 0 || fflush(stdout) != 0)
        return SHIM_PROTOCOL;
    int result = reply(line);
    if (result != SHIM_OK)
        return result;
    if (strncmp(line, "ok ", 3) != 0 || !parse_hex(line + 3, value))
        return SHIM_PROTOCOL;
    return SHIM_OK;
}

int shim_write(unsigned address, unsigned value)
{
    char line[LINE_LENGTH];

    if (printf("write 0x%02x 0x%04x\n", address, value) < 0 || fflush(stdout) != 0)
        return SHIM_PROTOCOL;
    int result = reply(line);
    if (result != SHIM_OK)
        return result;
    if (strcmp(line, "ok") != 0)
        return SHIM_PROTOCOL;
    return SHIM_OK;
}
