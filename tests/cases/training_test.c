#include <stdio.h>
#include <string.h>

#include "hawserclock_train.h"

#define NEVER 0xFFFFFFFFu
#define SCAN_POINTS (HAWSERCLOCK_SETTINGS * HAWSERCLOCK_POINTS)
#define MAX_COUNTS 256u

static const char *const ALL_BAD = "xxxxxxxxxxxxxxxx";
static const char *const ALL_GOOD = "................";

struct fake {
    /* case setup */
    const char *eye[HAWSERCLOCK_SETTINGS];
    uint32_t read_cycles;
    uint32_t write_cycles;
    uint32_t band_cycles;
    uint32_t lock_cycles;
    uint32_t scan_timeout;
    uint32_t check_cycles;
    int check_fails;
    int garbled_status;
    uint32_t band;

    /* sequencer */
    uint32_t timer;
    uint32_t state;
    uint32_t cause;
    uint32_t entered;
    uint32_t steer;
    uint32_t deemph;
    uint32_t count_clear;
    uint32_t count_end;
    uint32_t errors[HC_LANES];
    uint32_t steer_written;
    uint32_t deemph_written;

    /* records */
    uint32_t reads;
    uint32_t steer_writes;
    uint32_t max_step;
    uint32_t counts;
    uint32_t count_steer[MAX_COUNTS];
    uint32_t count_deemph[MAX_COUNTS];
    uint32_t count_gap[MAX_COUNTS];
    uint32_t short_waits;
    uint32_t track_writes;
    uint32_t fail_writes;
    uint32_t track_steer;
    uint32_t track_deemph;
    uint32_t track_gap;
};

static void fake_setup(struct fake *fake)
{
    uint32_t setting;

    memset(fake, 0, sizeof *fake);
    for (setting = 0; setting < HAWSERCLOCK_SETTINGS; setting++)
        fake->eye[setting] = ALL_BAD;
    fake->read_cycles = 2;
    fake->write_cycles = 1;
    fake->band_cycles = 1440;
    fake->lock_cycles = 650;
    fake->scan_timeout = 12000;
    fake->check_cycles = 700;
    fake->band = 9;
    fake->steer_written = NEVER;
    fake->deemph_written = NEVER;
}

static void enter(struct fake *fake, uint32_t state, uint32_t cause)
{
    fake->state = state;
    fake->cause = cause;
    fake->entered = fake->timer;
}

static void advance(struct fake *fake, uint32_t cycles)
{
    fake->timer += cycles;

    if (fake->state == HC_STATE_BAND_SEARCH && fake->band_cycles != NEVER
        && fake->timer - fake->entered >= fake->band_cycles)
        enter(fake, HC_STATE_LOCK_WAIT, HC_CAUSE_NONE);
    if (fake->state == HC_STATE_LOCK_WAIT && fake->timer - fake->entered >= fake->lock_cycles)
        enter(fake, HC_STATE_SCAN, HC_CAUSE_NONE);
    if (fake->state == HC_STATE_SCAN && fake->timer - fake->entered >= fake->scan_timeout)
        enter(fake, HC_STATE_FAIL, HC_CAUSE_SCAN_TIMEOUT);
    if (fake->state == HC_STATE_CHECK) {
        if (fake->check_fails && fake->timer - fake->entered >= 1000)
            enter(fake, HC_STATE_FAIL, HC_CAUSE_CHECK_TIMEOUT);
        else if (!fake->check_fails && fake->timer - fake->entered >= fake->check_cycles)
            enter(fake, HC_STATE_TRACKING, HC_CAUSE_NONE);
    }
}

static uint32_t steps_between(uint32_t from, uint32_t to)
{
    uint32_t forward = (to - from) & HC_STEER_MASK;

    return forward <= 32 ? forward : 64 - forward;
}

/* a count started within 50 cycles of a steer or de-emphasis write errs, as an unsettled loop would */
static void start_count(struct fake *fake)
{
    uint32_t gap_steer = fake->timer - fake->steer_written;
    uint32_t gap_deemph = fake->timer - fake->deemph_written;
    uint32_t gap = gap_steer < gap_deemph ? gap_steer : gap_deemph;
    uint32_t lane;
    char mark = 'x';

    if (fake->counts < MAX_COUNTS) {
        fake->count_steer[fake->counts] = fake->steer;
        fake->count_deemph[fake->counts] = fake->deemph;
        fake->count_gap[fake->counts] = gap;
    }
    fake->counts++;

    if (fake->deemph % 2 == 0 && fake->deemph / 2 < HAWSERCLOCK_SETTINGS && fake->steer % 2 == 0)
        mark = fake->eye[fake->deemph / 2][(fake->steer % 32) / 2];
    if (gap < HAWSERCLOCK_SETTLE_CYCLES) {
        fake->short_waits++;
        mark = 'x';
    }

    for (lane = 0; lane < HC_LANES; lane++)
        fake->errors[lane] = 0;
    if (mark == 'x') {
        for (lane = 0; lane < HC_LANES; lane++)
            fake->errors[lane] = 5;
    } else if (mark >= '1' && mark <= '9') {
        fake->errors[(fake->steer / 2) % HC_LANES] = (uint32_t)(mark - '0');
    }

    /* done falls two cycles late, so a read straight after the write still sees the last count, and
       it is low for 17 cycles, a seed word and 16 counted words, as in the logic */
    fake->count_clear = fake->timer + 2;
    fake->count_end = fake->timer + 2 + 17;
}

static uint32_t fake_read(void *context, uint32_t address)
{
    struct fake *fake = (struct fake *)context;
    uint32_t value = 0;

    fake->reads++;
    if (address == HC_REG_STATUS) {
        value = fake->state | (fake->cause << HC_STATUS_CAUSE_SHIFT);
        if (fake->state >= HC_STATE_SCAN && fake->state <= HC_STATE_IDLE)
            value |= HC_STATUS_LOCKED;
        if (fake->timer >= fake->count_end || fake->timer < fake->count_clear)
            value |= HC_STATUS_COUNT_DONE;
        if (fake->garbled_status)
            value = 0xFFFFFFFFu;
    } else if (address == HC_REG_TIMER) {
        value = fake->timer;
    } else if (address == HC_REG_BAND) {
        value = fake->band;
    } else if (address == HC_REG_STEER) {
        value = fake->steer;
    } else if (address == HC_REG_DEEMPH) {
        value = fake->deemph;
    } else if (address >= HC_REG_ERRORS0 && address < HC_REG_ERRORS0 + HC_LANES) {
        value = fake->timer < fake->count_end ? 0 : fake->errors[address - HC_REG_ERRORS0];
    }

    advance(fake, fake->read_cycles);
    return value;
}

static void fake_write(void *context, uint32_t address, uint32_t value)
{
    struct fake *fake = (struct fake *)context;

    if (address == HC_REG_COMMAND) {
        if (value == HC_COMMAND_BAND_SEARCH && fake->state == HC_STATE_RESET) {
            enter(fake, HC_STATE_BAND_SEARCH, HC_CAUSE_NONE);
        } else if (value == HC_COMMAND_TRACK && fake->state == HC_STATE_SCAN) {
            fake->track_writes++;
            fake->track_steer = fake->steer;
            fake->track_deemph = fake->deemph;
            fake->track_gap = fake->timer - fake->steer_written;
            enter(fake, HC_STATE_CHECK, HC_CAUSE_NONE);
        } else if (value == HC_COMMAND_FAIL) {
            fake->fail_writes++;
            enter(fake, HC_STATE_FAIL, HC_CAUSE_COMMANDED);
        } else if (value == HC_COMMAND_RESTART) {
            enter(fake, HC_STATE_RESET, HC_CAUSE_NONE);
        }
    } else if (address == HC_REG_STEER && fake->state == HC_STATE_SCAN) {
        uint32_t step = steps_between(fake->steer, value & HC_STEER_MASK);

        if (step > fake->max_step)
            fake->max_step = step;
        fake->steer = value & HC_STEER_MASK;
        fake->steer_written = fake->timer;
        fake->steer_writes++;
    } else if (address == HC_REG_DEEMPH && fake->state == HC_STATE_SCAN) {
        fake->deemph = value & HC_DEEMPH_MASK;
        fake->deemph_written = fake->timer;
    } else if (address == HC_REG_COUNT) {
        start_count(fake);
    }

    advance(fake, fake->write_cycles);
}

static int run(struct fake *fake, struct hawserclock_result *result)
{
    struct hawserclock_bus bus;

    bus.read = fake_read;
    bus.write = fake_write;
    bus.context = fake;
    return hawserclock_train(&bus, NULL, result);
}

static char message[256];
static char note[256];

static void note_trace(const struct hawserclock_result *result)
{
    const uint32_t *timer = result->timer;

    snprintf(note, sizeof note, " (start %u, scan %u, walk %u, check %u, end %u cycles)",
             (unsigned)timer[HAWSERCLOCK_PHASE_START], (unsigned)timer[HAWSERCLOCK_PHASE_SCAN],
             (unsigned)timer[HAWSERCLOCK_PHASE_WALK], (unsigned)timer[HAWSERCLOCK_PHASE_CHECK],
             (unsigned)timer[HAWSERCLOCK_PHASE_END]);
}

#define EXPECT(condition) \
    do { \
        if (!(condition)) { \
            snprintf(message, sizeof message, "line %d: %s", __LINE__, #condition); \
            return 0; \
        } \
    } while (0)

/* rules every scanning case must keep */
static int clean_walk(const struct fake *fake)
{
    uint32_t count;

    EXPECT(fake->max_step <= HAWSERCLOCK_MAX_STEP);
    EXPECT(fake->short_waits == 0);
    for (count = 0; count < fake->counts && count < MAX_COUNTS; count++)
        EXPECT(fake->count_gap[count] >= HAWSERCLOCK_SETTLE_CYCLES);
    if (fake->track_writes)
        EXPECT(fake->track_gap >= HAWSERCLOCK_SETTLE_CYCLES);
    return 1;
}

static int trained(const struct fake *fake, const struct hawserclock_result *result,
                   int setting, uint32_t centre, uint32_t steer)
{
    EXPECT(result->status == HAWSERCLOCK_OK);
    EXPECT(result->state == HC_STATE_TRACKING);
    EXPECT(result->points_measured == SCAN_POINTS);
    EXPECT(result->setting == setting);
    EXPECT(result->deemph == (uint32_t)setting * 2);
    EXPECT(result->centre == centre);
    EXPECT(result->steer == steer);
    EXPECT(fake->track_writes == 1 && fake->fail_writes == 0);
    EXPECT(fake->track_steer == steer);
    EXPECT(fake->track_deemph == (uint32_t)setting * 2);
    return clean_walk(fake);
}

static int case_normal_middle(void)
{
    struct fake fake;
    struct hawserclock_result result;

    fake_setup(&fake);
    fake.eye[0] = "x3xxx...xxxxxxxx";
    fake.eye[1] = "xxxxx.......xxxx";
    fake.eye[2] = "xxxxxx.....xxxxx";
    fake.eye[4] = "xxxx......xxxxxx";
    EXPECT(run(&fake, &result) == HAWSERCLOCK_OK);
    EXPECT(result.band == 9);
    EXPECT(result.windows[0].width == 3 && result.windows[1].width == 7);
    EXPECT(result.windows[3].qualifies == 0 && result.windows[3].width == 0);
    EXPECT(result.windows[1].first == 10);
    EXPECT(result.scan[0][1].errors == 3 && result.scan[0][1].lanes == 0x02);
    EXPECT(result.scan[0][0].errors == 40 && result.scan[0][0].lanes == 0xFF);
    EXPECT(result.scan[1][7].good == 1 && result.scan[1][7].steer == 14);
    note_trace(&result);
    return trained(&fake, &result, 1, 16, 16);
}

static int case_far_centre(void)
{
    struct fake fake;
    struct hawserclock_result result;

    fake_setup(&fake);
    fake.eye[0] = "x.....xxxxxxxxxx";
    EXPECT(run(&fake, &result) == HAWSERCLOCK_OK);
    return trained(&fake, &result, 0, 6, 38);
}

static int case_wrap(void)
{
    struct fake fake;
    struct hawserclock_result result;

    fake_setup(&fake);
    fake.eye[0] = "...xxxxxxxxxx...";
    fake.eye[1] = "xxxx....xxxxxxxx";
    EXPECT(run(&fake, &result) == HAWSERCLOCK_OK);
    EXPECT(result.windows[0].first == 26 && result.windows[0].width == 6);
    return trained(&fake, &result, 0, 31, 31);
}

static int case_tie_settings(void)
{
    struct fake fake;
    struct hawserclock_result result;

    fake_setup(&fake);
    fake.eye[0] = "xxx....xxxxxxxxx";
    fake.eye[1] = "xx.....xxxxxxxxx";
    fake.eye[2] = "xxxxxx...xxxxxxx";
    fake.eye[3] = "xxxxxxxxx.....xx";
    fake.eye[4] = "xxxxxxxxx.....xx";
    EXPECT(run(&fake, &result) == HAWSERCLOCK_OK);
    return trained(&fake, &result, 1, 8, 40);
}

static int case_tie_settings_reversed(void)
{
    struct fake fake;
    struct hawserclock_result result;

    fake_setup(&fake);
    fake.eye[1] = "xxxxxxxxx.....xx";
    fake.eye[3] = "xx.....xxxxxxxxx";
    EXPECT(run(&fake, &result) == HAWSERCLOCK_OK);
    return trained(&fake, &result, 1, 22, 22);
}

static int case_tie_within(void)
{
    struct fake fake;
    struct hawserclock_result result;

    fake_setup(&fake);
    fake.eye[2] = "xx...xxx...xxxxx";
    EXPECT(run(&fake, &result) == HAWSERCLOCK_OK);
    return trained(&fake, &result, 2, 6, 38);
}

static int case_tie_within_wrap(void)
{
    struct fake fake;
    struct hawserclock_result result;

    fake_setup(&fake);
    fake.eye[2] = ".xxxx...xxxxxx..";
    EXPECT(run(&fake, &result) == HAWSERCLOCK_OK);
    EXPECT(result.windows[2].first == 10);
    return trained(&fake, &result, 2, 12, 44);
}

static int case_three_points(void)
{
    struct fake fake;
    struct hawserclock_result result;

    fake_setup(&fake);
    fake.eye[0] = "x..xxxxxxxxx..xx";
    fake.eye[2] = "xxxxxxx...xxxxxx";
    EXPECT(run(&fake, &result) == HAWSERCLOCK_OK);
    return trained(&fake, &result, 2, 16, 16);
}

static int no_window(const struct fake *fake, const struct hawserclock_result *result)
{
    uint32_t setting;

    EXPECT(result->status == HAWSERCLOCK_NO_WINDOW);
    EXPECT(result->setting == -1);
    EXPECT(result->points_measured == SCAN_POINTS);
    EXPECT(result->state == HC_STATE_FAIL && result->cause == HC_CAUSE_COMMANDED);
    EXPECT(fake->fail_writes == 1 && fake->track_writes == 0);
    for (setting = 0; setting < HAWSERCLOCK_SETTINGS; setting++)
        EXPECT(result->windows[setting].qualifies == 0);
    return clean_walk(fake);
}

static int case_two_points(void)
{
    struct fake fake;
    struct hawserclock_result result;

    fake_setup(&fake);
    fake.eye[0] = "x..xxxxxxxxx..xx";
    fake.eye[1] = ".x.x.x.x.x.x.x.x";
    fake.eye[2] = ".xxxxxxxxxxxxxx.";
    EXPECT(run(&fake, &result) == HAWSERCLOCK_NO_WINDOW);
    EXPECT(result.windows[0].width == 2 && result.windows[2].width == 2);
    EXPECT(result.windows[2].first == 30);
    return no_window(&fake, &result);
}

static int case_no_good_point(void)
{
    struct fake fake;
    struct hawserclock_result result;

    fake_setup(&fake);
    EXPECT(run(&fake, &result) == HAWSERCLOCK_NO_WINDOW);
    EXPECT(result.scan[4][15].errors == 40);
    return no_window(&fake, &result);
}

static int case_all_good(void)
{
    struct fake fake;
    struct hawserclock_result result;
    uint32_t setting;

    fake_setup(&fake);
    for (setting = 0; setting < HAWSERCLOCK_SETTINGS; setting++)
        fake.eye[setting] = ALL_GOOD;
    EXPECT(run(&fake, &result) == HAWSERCLOCK_OK);
    EXPECT(result.windows[0].width == 16);
    return trained(&fake, &result, 0, 0, 32);
}

static int case_band_never_ends(void)
{
    struct fake fake;
    struct hawserclock_result result;
    struct hawserclock_limits limits;

    fake_setup(&fake);
    fake.band_cycles = NEVER;
    hawserclock_default_limits(&limits);
    EXPECT(run(&fake, &result) == HAWSERCLOCK_POLL_TIMEOUT);
    EXPECT(result.phase == HAWSERCLOCK_PHASE_START);
    EXPECT(result.state == HC_STATE_BAND_SEARCH);
    EXPECT(fake.reads <= limits.start_polls + 4);
    EXPECT(fake.steer_writes == 0 && fake.track_writes == 0 && fake.counts == 0);
    return 1;
}

static int case_check_fails(void)
{
    struct fake fake;
    struct hawserclock_result result;

    fake_setup(&fake);
    fake.eye[1] = "xxxxx.......xxxx";
    fake.check_fails = 1;
    EXPECT(run(&fake, &result) == HAWSERCLOCK_LOGIC_FAILED);
    EXPECT(result.phase == HAWSERCLOCK_PHASE_CHECK);
    EXPECT(result.state == HC_STATE_FAIL && result.cause == HC_CAUSE_CHECK_TIMEOUT);
    EXPECT(fake.track_writes == 1);
    EXPECT(result.timer[HAWSERCLOCK_PHASE_END] - result.timer[HAWSERCLOCK_PHASE_CHECK] >= 1000);
    return clean_walk(&fake);
}

static int case_scan_timeout(void)
{
    struct fake fake;
    struct hawserclock_result result;

    fake_setup(&fake);
    fake.eye[1] = "xxxxx.......xxxx";
    fake.scan_timeout = 3000;
    EXPECT(run(&fake, &result) == HAWSERCLOCK_LOGIC_FAILED);
    EXPECT(result.phase == HAWSERCLOCK_PHASE_SCAN);
    EXPECT(result.cause == HC_CAUSE_SCAN_TIMEOUT);
    EXPECT(result.points_measured < SCAN_POINTS);
    EXPECT(fake.track_writes == 0 && fake.fail_writes == 0);
    return 1;
}

/* a one-cycle bus makes the TIMER loop, not the bus, set the 500 ns */
static int case_settle_wait(void)
{
    struct fake fake;
    struct hawserclock_result result;
    uint32_t count;
    uint32_t shortest = NEVER;

    fake_setup(&fake);
    fake.read_cycles = 1;
    fake.eye[3] = "xxxxx.......xxxx";
    EXPECT(run(&fake, &result) == HAWSERCLOCK_OK);
    EXPECT(fake.counts == SCAN_POINTS);
    for (count = 0; count < SCAN_POINTS; count++) {
        uint32_t setting = count / HAWSERCLOCK_POINTS;
        uint32_t step = count % HAWSERCLOCK_POINTS;
        uint32_t index = (setting & 1) ? HAWSERCLOCK_POINTS - 1 - step : step;

        EXPECT(fake.count_deemph[count] == setting * 2);
        EXPECT(fake.count_steer[count] == index * 2);
        if (fake.count_gap[count] < shortest)
            shortest = fake.count_gap[count];
    }
    EXPECT(shortest >= 50 && shortest <= 53);
    return trained(&fake, &result, 3, 16, 16);
}

static int case_slow_bus(void)
{
    struct fake fake;
    struct hawserclock_result result;

    fake_setup(&fake);
    fake.read_cycles = 4;
    fake.write_cycles = 4;
    fake.eye[0] = "xxxxx.......xxxx";
    EXPECT(run(&fake, &result) == HAWSERCLOCK_OK);
    EXPECT(result.timer[HAWSERCLOCK_PHASE_WALK] - result.timer[HAWSERCLOCK_PHASE_SCAN] < 12000);
    note_trace(&result);
    return trained(&fake, &result, 0, 16, 16);
}

/* at 20 cycles an access no STATUS read can fall within the 17 cycles that done is low */
static int case_host_bus_20(void)
{
    struct fake fake;
    struct hawserclock_result result;

    fake_setup(&fake);
    fake.read_cycles = 20;
    fake.write_cycles = 20;
    fake.scan_timeout = 40000;
    fake.eye[2] = "xxxxx.......xxxx";
    EXPECT(run(&fake, &result) == HAWSERCLOCK_OK);
    EXPECT(result.points_measured == SCAN_POINTS);
    note_trace(&result);
    return trained(&fake, &result, 2, 16, 16);
}

static int case_walk_to_scan_start(void)
{
    struct fake fake;
    struct hawserclock_result result;

    fake_setup(&fake);
    fake.steer = 40;
    fake.eye[0] = "xxxxx.......xxxx";
    EXPECT(run(&fake, &result) == HAWSERCLOCK_OK);
    EXPECT(fake.steer_writes == SCAN_POINTS + 5 + 4);
    return trained(&fake, &result, 0, 16, 16);
}

static int case_garbled_status(void)
{
    struct fake fake;
    struct hawserclock_result result;

    fake_setup(&fake);
    fake.garbled_status = 1;
    EXPECT(run(&fake, &result) == HAWSERCLOCK_BAD_STATE);
    EXPECT(fake.steer_writes == 0 && fake.track_writes == 0);
    return 1;
}

static int case_missing_bus(void)
{
    struct fake fake;
    struct hawserclock_result result;
    struct hawserclock_bus bus;

    fake_setup(&fake);
    bus.read = fake_read;
    bus.write = NULL;
    bus.context = &fake;
    EXPECT(hawserclock_train(NULL, NULL, &result) == HAWSERCLOCK_BAD_ARGUMENT);
    EXPECT(hawserclock_train(&bus, NULL, &result) == HAWSERCLOCK_BAD_ARGUMENT);
    EXPECT(result.status == HAWSERCLOCK_BAD_ARGUMENT && result.setting == -1);
    EXPECT(fake.reads == 0);
    return 1;
}

struct test_case {
    const char *name;
    int (*function)(void);
};

static const struct test_case CASES[] = {
    {"normal_middle", case_normal_middle},
    {"far_centre", case_far_centre},
    {"wrap", case_wrap},
    {"tie_settings", case_tie_settings},
    {"tie_settings_reversed", case_tie_settings_reversed},
    {"tie_within", case_tie_within},
    {"tie_within_wrap", case_tie_within_wrap},
    {"three_points", case_three_points},
    {"two_points", case_two_points},
    {"no_good_point", case_no_good_point},
    {"all_good", case_all_good},
    {"band_never_ends", case_band_never_ends},
    {"check_fails", case_check_fails},
    {"scan_timeout", case_scan_timeout},
    {"settle_wait", case_settle_wait},
    {"slow_bus", case_slow_bus},
    {"host_bus_20", case_host_bus_20},
    {"walk_to_scan_start", case_walk_to_scan_start},
    {"garbled_status", case_garbled_status},
    {"missing_bus", case_missing_bus},
};

int main(void)
{
    unsigned passed = 0;
    unsigned failed = 0;
    size_t index;

    for (index = 0; index < sizeof CASES / sizeof CASES[0]; index++) {
        message[0] = '\0';
        note[0] = '\0';
        if (CASES[index].function()) {
            printf("pass %s%s\n", CASES[index].name, note);
            passed++;
        } else {
            printf("fail %s: %s\n", CASES[index].name, message);
            failed++;
        }
    }

    printf("%u passed, %u failed\n", passed, failed);
    return failed ? 1 : 0;
}
