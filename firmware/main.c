#include <errno.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

#include "access.h"
#include "bringup.h"
#include "status.h"

static int usage(void)
{
    return fail(BRINGUP_USAGE, "usage: bringup [run [--bits N] | read ADDRESS | write ADDRESS VALUE]");
}

static int parse_number(const char *text, unsigned long limit, unsigned long *value)
{
    char *end = NULL;

    if (text[0] == '\0' || text[0] == '-' || text[0] == '+')
        return 0;
    errno = 0;
    *value = strtoul(text, &end, 0);
    return errno == 0 && *end == '\0' && *value <= limit;
}

int main(int argc, char **argv)
{
    unsigned long address, value;

    if (argc == 1 || strcmp(argv[1], "run") == 0) {
        unsigned long bits = BITS_PER_POINT_DEFAULT;
        if (argc == 4 && strcmp(argv[2], "--bits") == 0) {
            if (!parse_number(argv[3], 0xFFFFFFFFul, &bits) || bits == 0)
                return usage();
        } else if (argc > 2) {
            return usage();
        }
        return bringup_run(bits);
    }

    if (strcmp(argv[1], "read") == 0 && argc == 3) {
        if (!parse_number(argv[2], 0xFFFFul, &address))
            return usage();
        unsigned data;
        int status = reg_read((unsigned)address, &data);
        if (status == BRINGUP_OK)
            fprintf(stderr, "value address=0x%02lx data=0x%04x\n", address, data);
        return status;
    }

    if (strcmp(argv[1], "write") == 0 && argc == 4) {
        if (!parse_number(argv[2], 0xFFFFul, &address) || !parse_number(argv[3], 0xFFFFFFFFul, &value))
            return usage();
        int status = reg_write((unsigned)address, (unsigned)value);
        if (status == BRINGUP_OK)
            fprintf(stderr, "wrote address=0x%02lx data=0x%04lx\n", address, value);
        return status;
    }

    return usage();
}
