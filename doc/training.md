# Training code

The training code brings one slice from reset to tracking. It starts the band search, scans the sampling phase at five de-emphasis settings, picks the setting with the widest error-free window, moves steer to the centre of that window and hands over to the digital filter. It is one C99 file (`training/hawserclock_train.c`) with its header and a register header (`training/hawserclock_regs.h`), which holds every address, command, state and field position of the register map in the logic reference (Logic, section Register map).

The code reaches the logic only through a read and a write function that the harness supplies. It allocates nothing, keeps no state between calls and prints nothing, so the same file runs against the real-number model, a fake register block or a processor on the chip. It builds with `gcc -std=c99 -Wall -Wextra -Werror -O2` and also compiles as C++, which a Verilator harness needs. `make -C training` builds `libhawserclock_train.a` under `build/training`, and `make -C training test` builds and runs the test program.

## Interface

| Name | Description |
|---|---|
| `struct hawserclock_bus` | `read(context, address)` returns a 32-bit register, `write(context, address, value)` writes one, `context` is passed back unchanged |
| `struct hawserclock_limits` | poll counts for each wait (see Poll limits) |
| `hawserclock_default_limits(limits)` | fills in the default poll counts |
| `hawserclock_train(bus, limits, result)` | runs the whole training and returns a code from Return codes. A null `limits` takes the defaults |
| `hawserclock_find_window(points, window)` | the window choice for one setting, on 16 scan points. Returns 1 when the setting qualifies |

The logic must be in reset (state 0) when `hawserclock_train` is called, because the band search command is taken only there. From any other state the harness writes the restart command first.

## Flow

1. The band search command is written and STATUS is polled until the state reads scan. Reset, band search and lock wait are passed through. Fail ends training with the logic's own cause.
2. For de-emphasis 0, 2, 4, 6 and 8, DEEMPH is written and then 16 steer codes (0, 2, 4 to 30) are measured. At each point STEER is written, TIMER is polled until 50 core cycles (500 ns) have passed since a TIMER read taken after the write, COUNT is written with 128, TIMER is polled until 4 more cycles have passed, and the eight error counters are read once count done is set. A point is good when every lane counted no error.
3. In each setting the widest run of adjacent good points is found, with the circle of codes closing from 30 back to 0. A setting qualifies with a run of at least three points. The widest qualifying run wins, and the lower de-emphasis wins a tie between settings.
4. With no qualifying setting the fail command is written and training returns once STATUS shows fail.
5. Otherwise DEEMPH is written with the chosen setting, steer is walked from the last scan point to whichever of the centre c and c + 32 is nearer, and the track command is written. Training returns when STATUS shows tracking or fail.

Codes c and c + 32 sample every bit at the same point of its eye, with the two data slicers exchanged, so the 16 codes from 0 to 30 cover one unit interval at 0.0625 UI and either copy of a centre is a valid final code.

### Window rules

| Case | Width | Centre |
|---|---|---|
| run of w points starting at code f | w | (f + w - 1) mod 64 |
| every point good | 16 | 0 |
| no good point | 0 | not defined, the setting does not qualify |

The centre is counted from the run's first point, so a run across the wrap keeps its true middle (the run 26, 28, 30, 0, 2, 4 has its centre at 31). Between two equal runs in one setting, the run that starts at the lower code is kept.

### Steer moves

Steer never moves by more than 4 codes in one write, and every write is followed by the 50-cycle wait. A longer move is split into steps of 4 codes along the shorter way round. A step of 32 codes reverses the sign of every detector weight, which leaves the PLL on its unstable zero, and steps close to 32 start the loop near it. The scan therefore runs upwards at de-emphasis 0, 4 and 8 and downwards at 2 and 6, so every scan write is a 2-code step and the jump from 30 back to 0 is never written. If STEER does not read 0 when the scan starts, steer is first walked to 0. The final walk covers at most 16 codes, which is four writes.

Note that the first STATUS reads after a COUNT write can still show the done bit of the previous count, because the logic clears it a cycle or two after the write. Training therefore waits 4 cycles on TIMER after the write before it trusts count done. It does not wait for done to read low, because done is low for only about 17 cycles, which a host bus of 20 cycles an access misses between two reads.

## Result

| Field | Description |
|---|---|
| `status` | the return code |
| `phase` | last phase entered: 0 start, 1 scan, 2 walk, 3 check |
| `band` | BAND read on entry to scan |
| `scan[s][i]` | point i (steer 2i) of setting s (de-emphasis 2s): `steer`, `good`, `errors` summed over the lanes, `lanes` with bit b set when lane b counted errors |
| `points_measured` | points counted, 80 after a full scan |
| `windows[s]` | widest run of setting s: `qualifies`, `first` code, `width` in points, `centre` code |
| `setting` | chosen setting, or -1 when none qualified |
| `deemph` | de-emphasis code written for tracking |
| `centre` | centre c of the chosen run |
| `steer` | code written before the track command, c or c + 32 |
| `state`, `cause` | state and fail cause from the last STATUS read |
| `timer[p]` | TIMER at the start of phases 0 to 3 and at the return (index 4), 0 for a phase not reached |

## Return codes

| Code | Name | Meaning |
|---|---|---|
| 0 | `HAWSERCLOCK_OK` | tracking reached |
| 1 | `HAWSERCLOCK_NO_WINDOW` | no setting qualified, the fail command was written and taken (cause 5) |
| 2 | `HAWSERCLOCK_LOGIC_FAILED` | the logic moved to fail by itself, `cause` says why |
| 3 | `HAWSERCLOCK_POLL_TIMEOUT` | a wait ran out of polls, `phase` says where |
| 4 | `HAWSERCLOCK_BAD_STATE` | STATUS showed a state that cannot occur at that step, for example a garbled read |
| 5 | `HAWSERCLOCK_BAD_ARGUMENT` | a null bus, read, write or result |

## Poll limits

Every wait is bounded by a count of register reads. The defaults lie above the logic's own time-outs at one core cycle a read, so a healthy or failing logic is always seen through STATUS before a poll count runs out.

| Field | Default | Covers |
|---|---|---|
| `start_polls` | 16,384 | band search and lock wait (time-outs 2,048 and 3,000 cycles) |
| `settle_polls` | 1,024 | one 50-cycle TIMER wait |
| `count_polls` | 1,024 | the 4-cycle TIMER wait after the COUNT write, then the 128-bit count |
| `track_polls` | 16,384 | check (time-out 1,000 cycles), or fail after the fail command |

## Time budget

The cost of a scan point depends on the bus. With reads of r core cycles and writes of w, a point takes the STEER write (w), the first TIMER read (r), the wait (50 cycles, rounded up to whole reads), the COUNT write (w), a TIMER read and the 4-cycle wait, STATUS reads until the count is done (about 19 cycles after the write: seeding, 128 bits at 8 bits a cycle and pipeline) and eight error reads (8r).

| Phase | Core cycles | Arithmetic |
|---|---|---|
| band search | 1,440 | five trials of 32 + 256 cycles (four bits, then band b + 1) |
| lock wait | 1,024 to 3,000 | steer steady for 1,024 cycles after the filter's walk and the PLL's pull-in |
| scan, r = 2, w = 1 | about 7,200 | 80 points of about 90 cycles |
| scan, r = w = 20 | about 27,400 | 80 points of 17 accesses, about 340 cycles |
| walk | 212 at most | 4 x (1 + 2 + 50) |
| check | 512 at least | 16 filter windows of 32 cycles, within which the aligner's 64-cycle hold and 1,024 error-free bits (128 cycles) fit |

With r = 2, w = 1 and a lock wait of 1,315 cycles (the logic bench's nominal case) this adds up to about 10,700 cycles (107 us), within the 150 us from reset release to error-free data. A lock that comes only at the lock time-out adds 16.9 us. A bus of 20 cycles an access takes about 30,700 cycles (307 us) and uses 68% of the scan time-out of 40,000 cycles, so it trains but misses the 150 us.

The trace below comes from the test program `tests/cases/training_test.c` run on 2026-12-22 against its fake register block in C, not against the logic or the model, so no process corner applies. The times are core cycles counted by the fake. The fake takes 1,440 cycles for the band search, 650 for lock wait, 19 for a count and 700 for check.

| Case | Bus | Scan entered | Walk | Track written | Tracking | Scan length |
|---|---|---|---|---|---|---|
| normal_middle | r = 2, w = 1 | 2,095 | 9,306 | 9,521 | 10,226 | 7,211 |
| slow_bus | r = w = 4 | 2,100 | 11,412 | 11,660 | 12,368 | 9,312 |
| host_bus_20 | r = w = 20 | 2,140 | 29,500 | 29,940 | 30,680 | 27,360 |

## Tests

`tests/test_training.py` builds the test program with the flags above in a temporary folder, runs it, and fails on a build error or any failed case. It also checks that the object file holds no writable data and calls no library function but `memset`, and that the source compiles as C++. The fake register block follows the sequencer of the logic reference, clears every count's done bit two cycles after the COUNT write and holds it low for 17 cycles, as the logic does, and returns errors from an eye map that each case gives. A count started less than 50 cycles after a STEER or DEEMPH write reads as errored. Every case that scans also checks that no steer write moved more than 4 codes, that every count started at least 50 cycles after the last STEER write, and that the track command came at least 50 cycles after it.

| Case | Checks |
|---|---|
| normal_middle | widest window in the middle of one setting, exact centre 16, error sums and lane masks |
| far_centre | centre 6 reached as 38, the copy nearer the last scan point |
| wrap | run from 26 across 0 to 4, centre 31 |
| tie_settings, tie_settings_reversed | equal widths at two settings, the lower de-emphasis wins in both placements |
| tie_within, tie_within_wrap | equal runs in one setting, the lower first code wins, also against a run across the wrap |
| three_points | a run of exactly three points qualifies |
| two_points | runs of two, also across the wrap, do not qualify, fail is written and track never |
| no_good_point | every point errored, fail is written and track never |
| all_good | every point good, width 16, centre 0, written as 32 |
| band_never_ends | band search never finishes, the start wait returns a poll time-out |
| check_fails | check times out after the track command, training returns fail with cause 4 |
| scan_timeout | the logic's scan time-out ends training with cause 3 |
| settle_wait | one-cycle reads, every count starts 50 to 53 cycles after its STEER write, scan order and DEEMPH per point |
| slow_bus | four-cycle accesses, scan within the scan time-out |
| host_bus_20 | 20-cycle accesses, so no STATUS read falls within the done bit's low phase, training still reaches tracking |
| walk_to_scan_start | STEER reads 40 at scan entry and is walked to 0 in 4-code steps |
| garbled_status | STATUS reads all ones, training returns a bad state before any write |
| missing_bus | null bus or write function is refused with no register access |
