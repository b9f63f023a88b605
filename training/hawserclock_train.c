#include <string.h>

#include "hawserclock_train.h"

static uint32_t read_register(const struct hawserclock_bus *bus, uint32_t address)
{
    return bus->read(bus->context, address);
}

static void write_register(const struct hawserclock_bus *bus, uint32_t address, uint32_t value)
{
    bus->write(bus->context, address, value);
}

static uint32_t state_of(uint32_t status)
{
    return status & HC_STATUS_STATE_MASK;
}

static uint32_t cause_of(uint32_t status)
{
    return (status >> HC_STATUS_CAUSE_SHIFT) & HC_STATUS_CAUSE_MASK;
}

static uint32_t read_status(const struct hawserclock_bus *bus, struct hawserclock_result *result)
{
    uint32_t status = read_register(bus, HC_REG_STATUS);

    result->state = state_of(status);
    result->cause = cause_of(status);
    return status;
}

static void mark_phase(const struct hawserclock_bus *bus, struct hawserclock_result *result, int phase)
{
    result->phase = phase;
    result->timer[phase] = read_register(bus, HC_REG_TIMER);
}

static uint32_t steer_distance(uint32_t from, uint32_t to)
{
    uint32_t forward = (to - from) & HC_STEER_MASK;

    return forward <= HC_STEER_CODES / 2u ? forward : HC_STEER_CODES - forward;
}

void hawserclock_default_limits(struct hawserclock_limits *limits)
{
    limits->start_polls = 16384u;
    limits->settle_polls = 1024u;
    limits->count_polls = 1024u;
    limits->track_polls = 16384u;
}

int hawserclock_find_window(const struct hawserclock_point *points, struct hawserclock_window *window)
{
    uint32_t good = 0u;
    uint32_t start;

    memset(window, 0, sizeof *window);

    for (start = 0u; start < HAWSERCLOCK_POINTS; start++)
        good += points[start].good ? 1u : 0u;

    if (good == HAWSERCLOCK_POINTS) {
        window->qualifies = 1u;
        window->width = HAWSERCLOCK_POINTS;
        return 1;
    }

    /* runs wrap around the circle, and only a strictly wider run displaces one that starts lower */
    for (start = 0u; start < HAWSERCLOCK_POINTS; start++) {
        uint32_t before = (start + HAWSERCLOCK_POINTS - 1u) % HAWSERCLOCK_POINTS;
        uint32_t width = 0u;

        if (!points[start].good || points[before].good)
            continue;

        while (points[(start + width) % HAWSERCLOCK_POINTS].good)
            width++;

        if (width > window->width) {
            window->first = start * HAWSERCLOCK_SCAN_PITCH;
            window->width = width;
        }
    }

    if (window->width == 0u)
        return 0;

    /* centre counted from the first point so that a run across the wrap stays whole */
    window->centre = (window->first + (window->width - 1u) * HAWSERCLOCK_SCAN_PITCH / 2u) & HC_STEER_MASK;
    window->qualifies = window->width >= HAWSERCLOCK_MIN_WIDTH ? 1u : 0u;
    return (int)window->qualifies;
}

static int wait_cycles(const struct hawserclock_bus *bus, uint32_t polls, uint32_t cycles)
{
    uint32_t start = read_register(bus, HC_REG_TIMER);
    uint32_t poll;

    for (poll = 0u; poll < polls; poll++) {
        if (read_register(bus, HC_REG_TIMER) - start >= cycles)
            return HAWSERCLOCK_OK;
    }
    return HAWSERCLOCK_POLL_TIMEOUT;
}

/* moves are split into steps of at most 4 codes, because a step near 32 codes starts the PLL
   close to its unstable zero */
static int move_steer(const struct hawserclock_bus *bus, const struct hawserclock_limits *limits,
                      uint32_t *present, uint32_t target)
{
    do {
        uint32_t forward = (target - *present) & HC_STEER_MASK;
        uint32_t backward = (*present - target) & HC_STEER_MASK;
        int outcome;

        if (forward <= backward)
            *present += forward < HAWSERCLOCK_MAX_STEP ? forward : HAWSERCLOCK_MAX_STEP;
        else
            *present -= backward < HAWSERCLOCK_MAX_STEP ? backward : HAWSERCLOCK_MAX_STEP;
        *present &= HC_STEER_MASK;

        write_register(bus, HC_REG_STEER, *present);
        outcome = wait_cycles(bus, limits->settle_polls, HAWSERCLOCK_SETTLE_CYCLES);
        if (outcome != HAWSERCLOCK_OK)
            return outcome;
    } while (*present != target);

    return HAWSERCLOCK_OK;
}

static int scan_status(const struct hawserclock_bus *bus, struct hawserclock_result *result, uint32_t *status)
{
    *status = read_status(bus, result);
    if (result->state == HC_STATE_SCAN)
        return HAWSERCLOCK_OK;
    if (result->state == HC_STATE_FAIL)
        return HAWSERCLOCK_LOGIC_FAILED;
    return HAWSERCLOCK_BAD_STATE;
}

static int count_point(const struct hawserclock_bus *bus, const struct hawserclock_limits *limits,
                       struct hawserclock_result *result, struct hawserclock_point *point)
{
    uint32_t polls = 0u;
    uint32_t status = 0u;
    uint32_t lane;
    int outcome;

    write_register(bus, HC_REG_COUNT, HAWSERCLOCK_SCAN_BITS);

    /* the first STATUS reads after the COUNT write can still show the last count's done bit, so
       done is trusted only after a wait on TIMER. done is low for only about 17 cycles, which a
       slow bus can miss between two reads. */
    outcome = wait_cycles(bus, limits->count_polls, HAWSERCLOCK_COUNT_CLEAR_CYCLES);
    if (outcome != HAWSERCLOCK_OK)
        return outcome;

    do {
        if (polls++ >= limits->count_polls)
            return HAWSERCLOCK_POLL_TIMEOUT;
        outcome = scan_status(bus, result, &status);
        if (outcome != HAWSERCLOCK_OK)
            return outcome;
    } while (!(status & HC_STATUS_COUNT_DONE));

    point->errors = 0u;
    point->lanes = 0u;
    for (lane = 0u; lane < HC_LANES; lane++) {
        uint32_t errors = read_register(bus, HC_REG_ERRORS0 + lane) & HC_ERRORS_MASK;

        point->errors += errors;
        if (errors)
            point->lanes |= 1u << lane;
    }
    point->good = point->errors == 0u ? 1u : 0u;
    result->points_measured++;
    return HAWSERCLOCK_OK;
}

static int wait_for_state(const struct hawserclock_bus *bus, struct hawserclock_result *result,
                          uint32_t polls, uint32_t wanted, uint32_t passing_first, uint32_t passing_last)
{
    uint32_t poll;

    for (poll = 0u; poll < polls; poll++) {
        read_status(bus, result);
        if (result->state == wanted)
            return HAWSERCLOCK_OK;
        if (result->state == HC_STATE_FAIL)
            return HAWSERCLOCK_LOGIC_FAILED;
        if (result->state < passing_first || result->state > passing_last)
            return HAWSERCLOCK_BAD_STATE;
    }
    return HAWSERCLOCK_POLL_TIMEOUT;
}

static int finish(const struct hawserclock_bus *bus, struct hawserclock_result *result, int status)
{
    result->status = status;
    result->timer[HAWSERCLOCK_PHASE_END] = read_register(bus, HC_REG_TIMER);
    return status;
}

int hawserclock_train(const struct hawserclock_bus *bus, const struct hawserclock_limits *limits,
                      struct hawserclock_result *result)
{
    struct hawserclock_limits defaults;
    uint32_t present;
    uint32_t setting;
    uint32_t target;
    int outcome;

    if (result == NULL)
        return HAWSERCLOCK_BAD_ARGUMENT;
    memset(result, 0, sizeof *result);
    result->setting = -1;
    result->status = HAWSERCLOCK_BAD_ARGUMENT;
    if (bus == NULL || bus->read == NULL || bus->write == NULL)
        return HAWSERCLOCK_BAD_ARGUMENT;
    if (limits == NULL) {
        hawserclock_default_limits(&defaults);
        limits = &defaults;
    }

    /* band search and lock */
    mark_phase(bus, result, HAWSERCLOCK_PHASE_START);
    write_register(bus, HC_REG_COMMAND, HC_COMMAND_BAND_SEARCH);
    outcome = wait_for_state(bus, result, limits->start_polls, HC_STATE_SCAN,
                             HC_STATE_RESET, HC_STATE_LOCK_WAIT);
    if (outcome != HAWSERCLOCK_OK)
        return finish(bus, result, outcome);

    /* scan */
    mark_phase(bus, result, HAWSERCLOCK_PHASE_SCAN);
    result->band = read_register(bus, HC_REG_BAND) & HC_BAND_MASK;
    present = read_register(bus, HC_REG_STEER) & HC_STEER_MASK;

    /* odd settings run downwards so that every scan write is a 2-code step and the 30-code return
       to 0 is never written */
    for (setting = 0u; setting < HAWSERCLOCK_SETTINGS; setting++) {
        uint32_t step;

        write_register(bus, HC_REG_DEEMPH, setting * HAWSERCLOCK_DEEMPH_PITCH);

        for (step = 0u; step < HAWSERCLOCK_POINTS; step++) {
            uint32_t index = (setting & 1u) ? HAWSERCLOCK_POINTS - 1u - step : step;
            struct hawserclock_point *point = &result->scan[setting][index];

            point->steer = index * HAWSERCLOCK_SCAN_PITCH;
            outcome = move_steer(bus, limits, &present, point->steer);
            if (outcome == HAWSERCLOCK_OK)
                outcome = count_point(bus, limits, result, point);
            if (outcome != HAWSERCLOCK_OK)
                return finish(bus, result, outcome);
        }
    }

    /* choice */
    for (setting = 0u; setting < HAWSERCLOCK_SETTINGS; setting++) {
        struct hawserclock_window *window = &result->windows[setting];

        hawserclock_find_window(result->scan[setting], window);
        if (!window->qualifies)
            continue;
        if (result->setting < 0 || window->width > result->windows[result->setting].width)
            result->setting = (int)setting;
    }

    if (result->setting < 0) {
        write_register(bus, HC_REG_COMMAND, HC_COMMAND_FAIL);
        outcome = wait_for_state(bus, result, limits->track_polls, HC_STATE_FAIL,
                                 HC_STATE_SCAN, HC_STATE_SCAN);
        if (outcome == HAWSERCLOCK_OK)
            outcome = result->cause == HC_CAUSE_COMMANDED ? HAWSERCLOCK_NO_WINDOW : HAWSERCLOCK_LOGIC_FAILED;
        return finish(bus, result, outcome);
    }

    /* walk to the nearer eye centre */
    mark_phase(bus, result, HAWSERCLOCK_PHASE_WALK);
    result->deemph = (uint32_t)result->setting * HAWSERCLOCK_DEEMPH_PITCH;
    result->centre = result->windows[result->setting].centre;
    target = (result->centre + HC_STEER_CODES / 2u) & HC_STEER_MASK;
    if (steer_distance(present, result->centre) <= steer_distance(present, target))
        target = result->centre;
    result->steer = target;

    write_register(bus, HC_REG_DEEMPH, result->deemph);
    outcome = move_steer(bus, limits, &present, target);
    if (outcome != HAWSERCLOCK_OK)
        return finish(bus, result, outcome);

    /* hand-over */
    mark_phase(bus, result, HAWSERCLOCK_PHASE_CHECK);
    write_register(bus, HC_REG_COMMAND, HC_COMMAND_TRACK);
    outcome = wait_for_state(bus, result, limits->track_polls, HC_STATE_TRACKING,
                             HC_STATE_SCAN, HC_STATE_CHECK);
    return finish(bus, result, outcome);
}
