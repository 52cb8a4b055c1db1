#include "access.h"

#include <stdarg.h>
#include <stdio.h>

#include "regmap.h"
#include "shim.h"
#include "status.h"

int fail(int status, const char *format, ...)
{
    va_list arguments;

    fprintf(stderr, "error status=%d ", status);
    va_start(arguments, format);
    vfprintf(stderr, format, arguments);
    va_end(arguments);
    fputc('\n', stderr);
    return status;
}

static int shim_status(int result, const char *kind, unsigned address)
{
    switch (result) {
    case SHIM_OK:
        return BRINGUP_OK;
    case SHIM_BUS_ERROR:
        return fail(BRINGUP_BUS_ERROR, "bus error on %s of 0x%02x", kind, address);
    default:
        return fail(BRINGUP_PROTOCOL, "shim protocol error on %s of 0x%02x", kind, address);
    }
}

int reg_read(unsigned address, unsigned *value)
{
    if (!(regmap_access(address) & REG_READABLE))
        return fail(BRINGUP_OUTSIDE_MAP, "read of 0x%02x is outside the register map", address);
    return shim_status(shim_read(address, value), "read", address);
}

int reg_write(unsigned address, unsigned value)
{
    if (!(regmap_access(address) & REG_WRITABLE))
        return fail(BRINGUP_OUTSIDE_MAP, "write of 0x%02x is outside the register map", address);
    if (value > REG_MASK)
        return fail(BRINGUP_OUTSIDE_MAP, "value 0x%x is wider than the 16-bit registers", value);
    return shim_status(shim_write(address, value), "write", address);
}
