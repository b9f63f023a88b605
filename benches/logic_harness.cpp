#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <set>
#include <string>

#include "Vlogic_bench_top.h"
#include "verilated.h"

extern "C" {
#include "hawserclock_train.h"
}

namespace {

VerilatedContext *context;
Vlogic_bench_top *top;
int failures = 0;

void fail(const char *what) {
    std::printf("check failed: %s\n", what);
    failures++;
}

void expect(bool condition, const char *what) {
    if (!condition) fail(what);
}

double now_ps() { return static_cast<double>(context->time()) / 1000.0; }

// one simulation time slot
void advance() {
    top->eval();
    if (context->gotFinish() || !top->eventsPending()) {
        std::printf("simulation stopped at %.0f ps\n", now_ps());
        std::exit(2);
    }
    context->time(top->nextTimeSlot());
    top->eval();
}

// training trace, one line every quarter of a microsecond
FILE *trace = nullptr;
double trace_next_ps = 0.0;

void record() {
    if (!trace || now_ps() < trace_next_ps) return;
    trace_next_ps += 250000.0;
    std::fprintf(trace, "%.3f %.2f %d %.4f %u %.1f\n", now_ps() / 1.0e6, top->ring_mhz, top->lock ? 1 : 0,
                 top->loop_voltage, static_cast<unsigned>(top->steer), top->phase_error_ps);
}

void edge(int level) {
    while (top->clk_core == level) advance();
    while (top->clk_core != level) advance();
    if (level == 1) record();
}

void cycles(long count) {
    for (long k = 0; k < count; k++) edge(1);
}

// strobes change half a core cycle away from the capturing edge
void write_register(uint32_t address, uint32_t value) {
    edge(0);
    top->reg_addr = address;
    top->reg_wdata = value;
    top->reg_write = 1;
    edge(1);
    edge(0);
    top->reg_write = 0;
}

uint32_t read_register(uint32_t address) {
    edge(0);
    top->reg_addr = address;
    top->reg_read = 1;
    edge(1);
    edge(0);
    top->reg_read = 0;
    return top->reg_rdata;
}

uint32_t state() { return read_register(HC_REG_STATUS) & HC_STATUS_STATE_MASK; }
uint32_t cause() { return (read_register(HC_REG_STATUS) >> HC_STATUS_CAUSE_SHIFT) & HC_STATUS_CAUSE_MASK; }

// the FIFO is watched from the first steer write, which centres it, to the
// track command
struct Watch {
    bool scanning = false;
    bool early_track = false;
    uint32_t fifo = 0;
};
Watch watch;

uint32_t bus_read(void *, uint32_t address) { return read_register(address); }

void bus_write(void *, uint32_t address, uint32_t value) {
    if (address == HC_REG_COMMAND && value == HC_COMMAND_TRACK && watch.scanning) {
        watch.fifo = read_register(HC_REG_FIFO);
        watch.scanning = false;
    }
    if (address == HC_REG_COMMAND && value == HC_COMMAND_TRACK && watch.early_track)
        write_register(HC_REG_STEER, read_register(HC_REG_STEER));
    write_register(address, value);
    if (address == HC_REG_STEER && !watch.scanning) {
        watch.scanning = true;
        write_register(HC_REG_FIFO, 0);
    }
}

hawserclock_result train() {
    hawserclock_bus bus = {bus_read, bus_write, nullptr};
    hawserclock_limits limits;
    hawserclock_result result;
    hawserclock_default_limits(&limits);
    std::memset(&result, 0, sizeof result);
    hawserclock_train(&bus, &limits, &result);
    std::printf("train_status = %d\n", result.status);
    std::printf("band = %u\n", result.band);
    std::printf("deemph = %u\n", result.deemph);
    std::printf("steer = %u\n", result.steer);
    std::printf("state = %u\n", result.state);
    std::printf("cause = %u\n", result.cause);
    std::printf("train_us = %.2f\n", read_register(HC_REG_TIMER) / 100.0);
    for (unsigned setting = 0; setting < HAWSERCLOCK_SETTINGS; setting++) {
        std::printf("scan deemph %u:", setting * HAWSERCLOCK_DEEMPH_PITCH);
        for (unsigned point = 0; point < HAWSERCLOCK_POINTS; point++)
            std::printf(" %c", result.scan[setting][point].good ? 'o' : 'x');
        std::printf("\n");
    }
    return result;
}

bool trained(const hawserclock_result &result) {
    bool ok = result.status == HAWSERCLOCK_OK && state() == HC_STATE_TRACKING;
    expect(ok, "training did not end in tracking");
    return ok;
}

void read_delays(uint32_t delay[HC_LANES]) {
    for (uint32_t lane = 0; lane < HC_LANES; lane++) {
        delay[lane] = read_register(HC_REG_DELAY0 + lane) & 0xFF;
        std::printf("delay_lane%u = %u\n", lane, delay[lane]);
    }
}

// aligned count over a number of bits, returning the summed errors or -1
long aligned_errors(uint32_t bits) {
    write_register(HC_REG_COUNT, bits);
    long polls = 0;
    while (!(read_register(HC_REG_STATUS) & HC_STATUS_COUNT_DONE)) {
        if (++polls > 4L * bits) return -1;
    }
    long total = 0;
    for (uint32_t lane = 0; lane < HC_LANES; lane++) total += read_register(HC_REG_ERRORS0 + lane) & 0xFFFF;
    return total;
}

void keep_tracking(uint32_t bits, const char *what) {
    long errors = aligned_errors(bits);
    std::printf("errors = %ld\n", errors);
    std::printf("bits = %u\n", bits * HC_LANES);
    expect(errors == 0, what);
    expect(state() == HC_STATE_TRACKING, "left tracking");
}

int signed_steps(uint32_t from, uint32_t to) {
    int step = static_cast<int>((to - from) & 63);
    return step >= 32 ? step - 64 : step;
}

// the model prints the eye figures itself when it is done
void measure_eye() {
    top->eye_start = 1;
    long polls = 0;
    while (!top->eye_done && polls++ < 2000) cycles(10);
    top->eye_start = 0;
    expect(top->eye_done, "eye measurement did not finish within 200 us");
}

void case_wrong_band() {
    expect(read_register(HC_REG_BAND) == 0, "band not 0 out of reset");
    hawserclock_result result = train();
    if (!trained(result)) return;
    expect(result.band != 0, "training kept the reset band");
    expect(read_register(HC_REG_TIMER) < 15000, "reset to tracking took more than 150 us");
    uint32_t delay[HC_LANES];
    read_delays(delay);
    keep_tracking(16384, "errors in 20 us of tracking");
    std::printf("loop_voltage = %.4f\n", top->loop_voltage);
    measure_eye();
}

void case_open_line() {
    hawserclock_result result = train();
    uint32_t final_state = state();
    expect(result.status != HAWSERCLOCK_OK, "training reported success on an open line");
    expect(final_state == HC_STATE_FAIL, "an open line did not end in fail");
    expect(read_register(HC_REG_TIMER) < 20000, "fail came later than 200 us");
}

void case_idle_wake() {
    hawserclock_result result = train();
    if (!trained(result)) return;
    uint32_t before[HC_LANES];
    uint32_t after[HC_LANES];
    read_delays(before);
    write_register(HC_REG_COMMAND, HC_COMMAND_IDLE);
    expect(state() == HC_STATE_IDLE, "idle command did not reach idle");
    cycles(1003);
    write_register(HC_REG_COMMAND, HC_COMMAND_WAKE);
    double woken_ps = now_ps();
    long errors = aligned_errors(2048);
    double wake_ns = (now_ps() - woken_ps) / 1000.0 - 2048 * 1.25;
    std::printf("wake_errors = %ld\n", errors);
    std::printf("wake_ns = %.1f\n", wake_ns);
    expect(errors == 0, "errors after wake");
    read_delays(after);
    for (uint32_t lane = 0; lane < HC_LANES; lane++) expect(before[lane] == after[lane], "delay changed over idle");
    keep_tracking(8192, "errors in tracking after wake");
}

void case_drift() {
    hawserclock_result result = train();
    if (!trained(result)) return;
    uint32_t start = read_register(HC_REG_STEER);
    top->drift_ps_per_us = 10.0;
    long errors = aligned_errors(32000);
    uint32_t end = read_register(HC_REG_STEER);
    top->drift_ps_per_us = 0.0;
    int steps = signed_steps(start, end);
    std::printf("drift_errors = %ld\n", errors);
    std::printf("drift_steps = %d\n", steps);
    expect(errors == 0, "errors while the clock drifted");
    expect(steps >= 6 && steps <= 14, "steer did not follow 400 ps of late drift upwards");
    cycles(500);
    write_register(HC_REG_EXCURSION, 0);
    double lowest_ps = top->phase_error_ps;
    double highest_ps = lowest_ps;
    for (int block = 0; block < 400; block++) {
        cycles(10);
        lowest_ps = std::fmin(lowest_ps, top->phase_error_ps);
        highest_ps = std::fmax(highest_ps, top->phase_error_ps);
    }
    uint32_t excursion = read_register(HC_REG_EXCURSION) & 63;
    std::printf("excursion_codes = %u\n", excursion);
    std::printf("phase_error_pp_ps = %.1f\n", highest_ps - lowest_ps);
    expect(excursion <= 2, "steer hunts more than 2 codes at lock");
    keep_tracking(8192, "errors after the drift");
}

void case_start_state() {
    hawserclock_result result = train();
    if (!trained(result)) return;
    uint32_t delay[HC_LANES];
    read_delays(delay);
    keep_tracking(8192, "errors in tracking");
}

void case_scan_fifo() {
    hawserclock_result result = train();
    unsigned lowest = (watch.fifo >> HC_FIFO_LOWEST_SHIFT) & HC_FIFO_LEVEL_MASK;
    unsigned highest = (watch.fifo >> HC_FIFO_HIGHEST_SHIFT) & HC_FIFO_LEVEL_MASK;
    std::printf("fifo_lowest = %u\n", lowest);
    std::printf("fifo_highest = %u\n", highest);
    expect(result.points_measured == HAWSERCLOCK_SETTINGS * HAWSERCLOCK_POINTS, "scan did not measure 80 points");
    expect(lowest <= highest && highest <= 1, "FIFO level left 0 to 1 during the scan");
    if (!trained(result)) return;
    keep_tracking(8192, "errors in tracking");
}

// the walk after the scan always ends within 16 codes of the last scan point,
// so the tracking centre is brought to code 0 by drift before the hunt
void case_wrap_hunt() {
    hawserclock_result result = train();
    if (!trained(result)) return;
    write_register(HC_REG_COUNT, 65535);
    uint32_t code = read_register(HC_REG_STEER) & 63;
    top->drift_ps_per_us = signed_steps(code, 0) > 0 ? 40.0 : -40.0;
    for (int polls = 0; polls < 2000 && code != 0; polls++) {
        cycles(20);
        code = read_register(HC_REG_STEER) & 63;
    }
    top->drift_ps_per_us = 0.0;
    expect(code == 0, "drift did not bring steer to code 0");
    cycles(200);
    std::set<uint32_t> seen;
    const double plan[4][2] = {{40.0, 200}, {-40.0, 400}, {40.0, 200}, {0.0, 500}};
    for (const auto &leg : plan) {
        top->drift_ps_per_us = leg[0];
        for (int k = 0; k < static_cast<int>(leg[1]) / 5; k++) {
            cycles(5);
            seen.insert(read_register(HC_REG_STEER) & 63);
        }
    }
    top->drift_ps_per_us = 0.0;
    long errors = 0;
    for (uint32_t lane = 0; lane < HC_LANES; lane++) errors += read_register(HC_REG_ERRORS0 + lane) & 0xFFFF;
    std::printf("hunt_errors = %ld\n", errors);
    std::printf("hunt_codes = %zu\n", seen.size());
    expect(seen.count(62) && seen.count(63) && seen.count(0) && seen.count(1), "steer did not hunt across 63 and 0");
    expect(errors == 0, "errors while steer crossed 63 and 0");
    keep_tracking(8192, "errors after the hunt");
}

// training that cannot end in tracking, with the cause it must give
void expect_failure(uint32_t wanted) {
    hawserclock_result result = train();
    expect(result.status != HAWSERCLOCK_OK, "training reported success");
    expect(state() == HC_STATE_FAIL, "did not end in fail");
    expect(cause() == wanted, "wrong fail cause");
}

// the track command in the cycle after a steer write that re-centres the FIFO
void case_track_early() {
    watch.early_track = true;
    case_start_state();
}

}  // namespace

int main(int argc, char **argv) {
    std::string name;
    unsigned open = 0;
    bool swap = false;
    for (int k = 1; k < argc; k++) {
        if (std::strcmp(argv[k], "swap") == 0) swap = true;
        if (std::strncmp(argv[k], "case=", 5) == 0) name = argv[k] + 5;
        if (std::strncmp(argv[k], "open=", 5) == 0) open = static_cast<unsigned>(std::strtoul(argv[k] + 5, nullptr, 0));
        if (std::strncmp(argv[k], "trace=", 6) == 0) {
            trace = std::fopen(argv[k] + 6, "w");
            if (!trace) {
                std::printf("cannot write trace %s\n", argv[k] + 6);
                return 2;
            }
            std::fprintf(trace, "time_us ring_mhz lock loop_voltage steer phase_error_ps\n");
        }
    }

    context = new VerilatedContext;
    context->commandArgs(argc, argv);
    top = new Vlogic_bench_top{context};
    top->rst_n = 1;
    top->open_line = open;
    top->swap_lanes = swap;
    top->drift_ps_per_us = 0.0;
    top->eye_start = 0;
    top->eval();
    top->rst_n = 0;
    cycles(20);
    edge(0);
    top->rst_n = 1;
    cycles(10);
    expect(read_register(HC_REG_ID) == HC_ID_VALUE, "ID register");

    if (name == "wrong_band") case_wrong_band();
    else if (name == "open_line") case_open_line();
    else if (name == "idle_wake") case_idle_wake();
    else if (name == "drift") case_drift();
    else if (name == "start_state") case_start_state();
    else if (name == "scan_fifo") case_scan_fifo();
    else if (name == "wrap_hunt") case_wrap_hunt();
    else if (name == "track_early") case_track_early();
    else if (name == "band_failure") expect_failure(HC_CAUSE_BAND_SEARCH);
    else if (name == "alignment_failure") expect_failure(HC_CAUSE_ALIGNMENT);
    else {
        std::printf("unknown case '%s'\n", name.c_str());
        return 2;
    }

    std::printf("sim_us = %.2f\n", now_ps() / 1.0e6);
    std::printf("case_failures = %d\n", failures);
    top->final();
    if (trace) std::fclose(trace);
    delete top;
    delete context;
    return failures == 0 ? 0 : 1;
}
