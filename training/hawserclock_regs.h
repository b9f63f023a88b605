#ifndef HAWSERCLOCK_REGS_H
#define HAWSERCLOCK_REGS_H

/* word addresses */
#define HC_REG_ID         0x00u
#define HC_REG_COMMAND    0x01u
#define HC_REG_STATUS     0x02u
#define HC_REG_BAND       0x03u
#define HC_REG_STEER      0x04u
#define HC_REG_DEEMPH     0x05u
#define HC_REG_COUNT      0x06u
#define HC_REG_TIMER      0x07u
#define HC_REG_FREQUENCY  0x08u
#define HC_REG_FILTER     0x09u
#define HC_REG_EXCURSION  0x0Au
#define HC_REG_FIFO       0x0Bu
#define HC_REG_LOCK_TIME  0x0Cu
#define HC_REG_ERRORS0    0x10u
#define HC_REG_DELAY0     0x18u
#define HC_LANES          8u

#define HC_ID_VALUE       0x48430001u

/* commands */
#define HC_COMMAND_BAND_SEARCH  1u
#define HC_COMMAND_TRACK        2u
#define HC_COMMAND_IDLE         3u
#define HC_COMMAND_WAKE         4u
#define HC_COMMAND_FAIL         5u
#define HC_COMMAND_RESTART      6u

/* status fields */
#define HC_STATUS_STATE_MASK    0x0Fu
#define HC_STATUS_LOCKED        (1u << 4)
#define HC_STATUS_ALIGNED       (1u << 5)
#define HC_STATUS_COUNT_DONE    (1u << 6)
#define HC_STATUS_CAUSE_SHIFT   8u
#define HC_STATUS_CAUSE_MASK    0x7u

#define HC_STATE_RESET        0u
#define HC_STATE_BAND_SEARCH  1u
#define HC_STATE_LOCK_WAIT    2u
#define HC_STATE_SCAN         3u
#define HC_STATE_CHECK        4u
#define HC_STATE_TRACKING     5u
#define HC_STATE_IDLE         6u
#define HC_STATE_FAIL         7u

#define HC_CAUSE_NONE           0u
#define HC_CAUSE_BAND_SEARCH    1u
#define HC_CAUSE_LOCK           2u
#define HC_CAUSE_SCAN_TIMEOUT   3u
#define HC_CAUSE_CHECK_TIMEOUT  4u
#define HC_CAUSE_COMMANDED      5u
#define HC_CAUSE_ALIGNMENT      6u
#define HC_CAUSE_TRACKING_LOST  7u

/* fifo levels */
#define HC_FIFO_LEVEL_SHIFT     0u
#define HC_FIFO_LOWEST_SHIFT    4u
#define HC_FIFO_HIGHEST_SHIFT   8u
#define HC_FIFO_LEVEL_MASK      0x7u

/* field widths */
#define HC_BAND_MASK      0x0Fu
#define HC_STEER_MASK     0x3Fu
#define HC_STEER_CODES    64u
#define HC_DEEMPH_MASK    0x0Fu
#define HC_COUNT_MASK     0xFFFFu
#define HC_ERRORS_MASK    0xFFFFu

#endif
