#include "shim.h"

#include <stdio.h>
#include <stdlib.h>
#include <string.h>

/*
 * Request on stdout:  "read 0x05" or "write 0x04 0x001f"
 * Reply on stdin:     "ok 0x0025" to a read, "ok" to a write, "error" for a bus error
 */

#define LINE_LENGTH 64

static int reply(char *line)
{
    if (fgets(line, LINE_LENGTH, stdin) == NULL)
        return SHIM_PROTOCOL;
    size_t length = strlen(line);
    if (length == 0 || line[length - 1] != '\n')
        return SHIM_PROTOCOL;
    line[length - 1] = '\0';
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
