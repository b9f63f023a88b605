#ifndef HAWSERCLOCK_TRAIN_H
#define HAWSERCLOCK_TRAIN_H

#include <stdint.h>

#include "hawserclock_regs.h"

#ifdef __cplusplus
extern "C" {
#endif

#define HAWSERCLOCK_SETTINGS           5u
#define HAWSERCLOCK_POINTS             16u
#define HAWSERCLOCK_SCAN_PITCH         2u
#define HAWSERCLOCK_DEEMPH_PITCH       2u
#define HAWSERCLOCK_SCAN_BITS          128u
#define HAWSERCLOCK_SETTLE_CYCLES      50u
#define HAWSERCLOCK_COUNT_CLEAR_CYCLES 4u
#define HAWSERCLOCK_MAX_STEP           4u
#define HAWSERCLOCK_MIN_WIDTH          3u

/* each harness supplies its own register access */
struct hawserclock_bus {
    uint32_t (*read)(void *context, uint32_t address);
    void (*write)(void *context, uint32_t address, uint32_t value);
    void *context;
};

/* poll counts, one register read a poll */
struct hawserclock_limits {
    uint32_t start_polls;
    uint32_t settle_polls;
    uint32_t count_polls;
    uint32_t track_polls;
};

enum hawserclock_status {
    HAWSERCLOCK_OK = 0,
    HAWSERCLOCK_NO_WINDOW = 1,
    HAWSERCLOCK_LOGIC_FAILED = 2,
    HAWSERCLOCK_POLL_TIMEOUT = 3,
    HAWSERCLOCK_BAD_STATE = 4,
    HAWSERCLOCK_BAD_ARGUMENT = 5
};

enum hawserclock_phase {
    HAWSERCLOCK_PHASE_START = 0,
    HAWSERCLOCK_PHASE_SCAN = 1,
    HAWSERCLOCK_PHASE_WALK = 2,
    HAWSERCLOCK_PHASE_CHECK = 3,
    HAWSERCLOCK_PHASE_END = 4,
    HAWSERCLOCK_PHASES = 5
};

struct hawserclock_point {
    uint32_t steer;
    uint32_t good;
    uint32_t lanes;
    uint32_t errors;
};

struct hawserclock_window {
    uint32_t qualifies;
    uint32_t first;
    uint32_t width;
    uint32_t centre;
};

struct hawserclock_result {
    int status;
    int phase;
    uint32_t band;
    struct hawserclock_point scan[HAWSERCLOCK_SETTINGS][HAWSERCLOCK_POINTS];
    uint32_t points_measured;
    struct hawserclock_window windows[HAWSERCLOCK_SETTINGS];
    int setting;
    uint32_t deemph;
    uint32_t centre;
    uint32_t steer;
    uint32_t state;
    uint32_t cause;
    uint32_t timer[HAWSERCLOCK_PHASES];
};

void hawserclock_default_limits(struct hawserclock_limits *limits);

int hawserclock_find_window(const struct hawserclock_point *points,
                            struct hawserclock_window *window);

int hawserclock_train(const struct hawserclock_bus *bus,
                      const struct hawserclock_limits *limits,
                      struct hawserclock_result *result);

#ifdef __cplusplus
}
#endif

#endif
