#ifndef SHIM_H
#define SHIM_H

enum shim_result {
    SHIM_OK = 0,
    SHIM_BUS_ERROR,     /* the bus answered with an error */
    SHIM_PROTOCOL       /* no answer, or one that can't be read */
};

int shim_read(unsigned address, unsigned *value);
int shim_write(unsigned address, unsigned value);

#endif
