#ifndef ACCESS_H
#define ACCESS_H

int reg_read(unsigned address, unsigned *value);
int reg_write(unsigned address, unsigned value);

#endif
