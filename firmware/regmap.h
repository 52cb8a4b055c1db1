#ifndef REGMAP_H
#define REGMAP_H

/* ADDRESSES */
#define REG_CONTROL     0x00u
#define REG_STATUS      0x01u
#define REG_KP          0x02u
#define REG_KI          0x03u
#define REG_OVERRIDE    0x04u
#define REG_CODE        0x05u
#define REG_INTEGRAL    0x06u
#define REG_TRIM_D0     0x08u
#define REG_TRIM_D1     0x09u
#define REG_TRIM_E0     0x0Au
#define REG_TRIM_E1     0x0Bu
#define REG_ERROR_LOW   0x10u
#define REG_ERROR_HIGH  0x11u
#define REG_BITS_LOW    0x12u
#define REG_BITS_HIGH   0x13u

#define REG_ADDRESSES   0x40u   /* width of the address bus */
#define REG_MASK        0xFFFFu

/* CONTROL BITS */
#define CONTROL_CAL_START        (1u << 0)
#define CONTROL_CDR_ENABLE       (1u << 1)
#define CONTROL_FREEZE           (1u << 2)
#define CONTROL_OVERRIDE_ENABLE  (1u << 3)
#define CONTROL_CHECK_ENABLE     (1u << 4)
#define CONTROL_COUNT_CLEAR      (1u << 5)
#define CONTROL_GENERATE         (1u << 6)

/* STATUS BITS */
#define STATUS_CAL_DONE        (1u << 0)
#define STATUS_CAL_BUSY        (1u << 1)
#define STATUS_CAL_FAIL_SHIFT  2u
#define STATUS_CAL_FAIL_MASK   (0xFu << STATUS_CAL_FAIL_SHIFT)   /* d0, d1, e0, e1 from bit 2 */
#define STATUS_CAL_TIMEOUT     (1u << 6)
#define STATUS_LOCK            (1u << 7)
#define STATUS_LOSS_OF_LOCK    (1u << 8)   /* sticky, cleared by the read */
#define STATUS_NO_TRANSITIONS  (1u << 9)   /* sticky, cleared by the read */
#define STATUS_SETTLED         (1u << 10)  /* last window good and its votes balanced */

/* FIELDS */
#define CODE_COUNT   64u
#define CODE_MASK    0x3Fu
#define TRIM_MASK    0x3Fu
#define SAMPLER_COUNT 4u

/* ACCESS */
#define REG_READABLE  1u
#define REG_WRITABLE  2u

/* Access rights of an address; 0 for an address outside the map. */
static inline unsigned regmap_access(unsigned address)
{
    switch (address) {
    case REG_CONTROL:
    case REG_KP:
    case REG_KI:
    case REG_OVERRIDE:
    case REG_TRIM_D0:
    case REG_TRIM_D1:
    case REG_TRIM_E0:
    case REG_TRIM_E1:
        return REG_READABLE | REG_WRITABLE;
    case REG_STATUS:
    case REG_CODE:
    case REG_INTEGRAL:
    case REG_ERROR_LOW:
    case REG_ERROR_HIGH:
    case REG_BITS_LOW:
    case REG_BITS_HIGH:
        return REG_READABLE;
    default:
        return 0u;
    }
}

#endif
