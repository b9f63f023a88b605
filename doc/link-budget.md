# Link budget

The link budget estimates the eye and the bit error rate of one data bit from the lane model's parameters at one corner. It solves the board model for the pulse response of one bit through driver, pads and receiver, builds the statistical eye over random data, adds Gaussian noise and jitter and a fixed offset, and reads the eye height, the bathtub and the error rate at the sampling point that training found on the model. No bit is simulated. Every rate it gives is an estimate, valid only for the noise, jitter and offset that it assumes, and these are printed with it.

The code is hawserclock/link_budget.py. It reads the folder of a model bench run:

    python3 -m hawserclock.link_budget RUN_FOLDER --corner CORNER [--noise-mv N] [--jitter-ps J] [--offset-mv O] [--target BER]
    make budget CORNER=ss_cold [BUDGET_RUN=FOLDER]

RUN_FOLDER is the `--out` folder of `signoff sim signoff/hawserclock.toml model --corner CORNER`, or the folder that holds its `model.params` and `wrong_band.log`. `make budget` runs the model bench into build/budget/CORNER first when that folder holds no run of the corner. The options replace the model's noise, jitter or offset, and the printed assumption then says that the value was given on the command line. A missing or garbled parameter file or training log, a corner that differs from the file's, or training that did not end in error-free tracking stops the command with exit status 1.

## Pulse response

The chain matrices of the eight conductors of Channel model, connector coupling included, are solved with every line end terminated in termination_ohm in parallel with pad_capacitance_ff. The receive pads also carry preamp_input_ff. The driver is the termination behind an EMF of twice the incident wave, so with the pads taken out the transfer is the channel's own S21. The pads are solved in the chain matrices, where the lane model folds them in as one pole at each end.

One bit of +1 leaves the driver as the incident wave (S / 2)((1 - w) p(t) - w p(t - UI)), where p is a one-UI pulse with 30 ps edges whose 50% points lie at 0 and one UI, S is driver_swing_mvppd and w is driver_post_tap at the trained deemph code. The spectrum is solved up to 20 GHz over a record of 163.84 ns and returned to time in steps of 0.5 ps. The responses of the left and right neighbour pairs into the data pair come from the same solve, with the same swing and tap.

The decision node is the slicer input referred to the pins: the pin response through the preamp's pole at preamp_bandwidth_mhz and a window of slicer_aperture_ps centred on the clock edge, at unity gain. Every voltage of the budget is therefore a voltage at the pins.

## Statistical eye

A phase t is a sampling instant after the start of the decided bit. The main cursor is h(t). A bit sent k UIs earlier adds b h(t + k UI), with b equal to +1 or -1, and each neighbour's bits add their crosstalk cursors in the same way. The budget takes 3 pre-cursors and 64 post-cursors for the data and the same span for each neighbour, and leaves out cursors under 1 uV. All bits are independent and equally likely.

The distribution of X, the sum of all cursors but the main one, is the convolution of the two-point distributions of the cursors, built one cursor at a time on a grid of 0.05 mV. A cursor that falls between grid levels is split between the two nearest levels, so the mean is kept. With Gaussian noise of rms sigma_n, the probability that a one lies below a level v is

F(t, v) = sum over x of P(x) Phi((v - h(t) - x) / sigma_n).

The offset o is a fixed shift of the decision. A one is decided wrong when h(t) + X + N + o < 0, and by symmetry a zero has the same law about -o, so the error rate at a threshold of 0 V is

BER(t) = (F(t, -o) + F(t, o)) / 2.

Jitter of rms sigma_j moves the whole sampling instant, every cursor with it, so the rate with jitter is BER averaged over a Gaussian in t. The average is taken on a phase grid of sigma_j / 4 (at most UI / 256), with the rate linear between grid points. Because that interpolation adds step^2 / 6 to the variance, the Gaussian is narrowed by as much. The Gaussian is cut at 12 sigma_j. Rates are carried as logarithms, so a rate far below the range of a double is still printed.

| Figure | Meaning |
|---|---|
| pin_peak_mv | peak of the one-bit response at the pins, with the trained tap |
| pin_worst_eye_height_mv, pin_worst_eye_width_ui | eye at the pins over every pattern of the cursors, crosstalk included, with no noise, jitter or offset (main cursor less the sum of the others' magnitudes) |
| trained_from_centre_ps | trained sampling point less the eye centre at the slicer inputs |
| eye_height_mv | vertical opening at the trained point at the slicer inputs, within which a threshold errs at most at the target rate (1e-12) |
| eye_width_ui | span of phases around the trained point where the bathtub stays at or below the target rate |
| bathtub_left_ps, bathtub_right_ps | the two ends of that span, from the trained point |
| log10_ber, log10_ber_centre | log10 of the error rate at the trained point and at the eye centre |
| noise_at_target_mv | noise rms at the pins that would bring the rate at the trained point to the target, jitter and offset kept |
| dropped_mv | sum of the cursor magnitudes left out at the trained point, the data tail after 64 UI and the cursors under 1 uV |
| cpu_s | CPU time of the command |

The eye centre is placed as the lane model places it: the middle of the widest span of phases, within one UI either side of the peak at the slicer inputs, in which the main cursor exceeds the sum of the magnitudes of the data's other cursors. After training, the model prints the eye centre at the latch inputs (latch_centre_ps) and its data slicer clock (slicer_clock_ps), both modulo a period. The trained point is the budget's centre plus the difference of the two, wrapped to half a UI. The noise, jitter and offset do not enter the model's centre.

## Assumptions

| Term | Value | Parameter | Origin |
|---|---|---|---|
| noise at the pins | 1.0 mV rms | preamp_noise_mv | assumed in the model's nominal file, as no bench of the project simulates noise |
| jitter of every slicer clock edge | 2.0 ps rms | sampling_jitter_ps | assumed in the model's nominal file |
| offset at the pins | 0 mV | worst data slicer of eight lanes, preamp_offset_mv plus slicer_offset_mv over preamp_gain | nominal zeros of the model |
| offset at the pins, alternatives | 6.26 mV at ss_cold, 13.55 mV at tt, 18 mV | given with --offset-mv | the worst of the offset bench's 20 mismatch samples at that corner (schematic, Receive data path, Results, Offset), and the specification's limit |
| swing, post tap, preamp gain, bandwidth and input capacitance | | driver_swing_mvppd, driver_post_tap, preamp_gain, preamp_bandwidth_mhz, preamp_input_ff | simulated by the model bench at the corner |
| termination, pad capacitance, aperture | 50 ohm, 200 fF, 30 ps | termination_ohm, pad_capacitance_ff, slicer_aperture_ps | nominal |

The transmit and forwarded clocks carry no jitter of their own in the model, so the jitter that they share and the part that the PLL does not track are not modelled apart from sampling_jitter_ps. The crosstalk of the clock pair into the data pair is left out, as in the model. The noise is taken as Gaussian and independent from bit to bit, and the offset as the same for every decision.

## Results

Estimates from the model's parameters, `python3 -m hawserclock.link_budget /tmp/hc/budget/CORNER --corner CORNER [--offset-mv O]`, run on 2026-12-21 on the folders of `signoff sim signoff/hawserclock.toml model --corner ss_cold --out /tmp/hc/budget/ss_cold` and the same at tt, made the same day. The block runs of those model runs are schematic. Training chose band 6, steer 40 and deemph 4 at ss_cold, and band 9, steer 38 and deemph 4 at tt. No bits are simulated, and every rate assumes 1.0 mV rms of noise at the pins and 2.0 ps rms of jitter.

| Figure | ss_cold | ss_cold | ss_cold | tt | tt | tt |
|---|---|---|---|---|---|---|
| offset at the pins (mV) | 0 (model) | 6.26 | 18 | 0 (model) | 13.55 | 18 |
| pin_peak_mv | 124.7 | 124.7 | 124.7 | 126.8 | 126.8 | 126.8 |
| pin_worst_eye_height_mv | 204.0 | 204.0 | 204.0 | 207.5 | 207.5 | 207.5 |
| pin_worst_eye_width_ui | 0.952 | 0.952 | 0.952 | 0.952 | 0.952 | 0.952 |
| trained_from_centre_ps | -8.0 | -8.0 | -8.0 | -24.4 | -24.4 | -24.4 |
| eye_height_mv at 1e-12 | 172.4 | 172.4 | 172.4 | 175.2 | 175.2 | 175.2 |
| eye_width_ui at 1e-12 | 0.890 | 0.857 | 0.791 | 0.895 | 0.825 | 0.801 |
| bathtub_left_ps / bathtub_right_ps | -549.9 / 562.5 | -525.7 / 544.9 | -476.3 / 512.3 | -536.1 / 583.0 | -484.2 / 547.3 | -465.8 / 535.8 |
| log10_ber | -1611 | -1392 | -1025 | -1660 | -1198 | -1064 |
| log10_ber_centre | -1637 | -1416 | -1045 | -1741 | -1267 | -1128 |
| noise_at_target_mv | 14.72 | 14.00 | 12.21 | 14.95 | 13.12 | 12.45 |
| dropped_mv | 0.93 | 0.93 | 0.93 | 0.94 | 0.94 | 0.94 |
| cpu_s | 19.7 | 19.4 | 16.6 | 14.0 | 16.2 | 17.9 |

With 1 mV of noise the rates are far below anything a test could confirm, so they say only that, on these assumptions, the eye is limited by its worst-case ISI and not by noise. The more useful figure is noise_at_target_mv. At ss_cold the rate at the trained point rises to 1e-12 only at about 14.7 mV rms of noise at the pins, or 12.2 mV with the specification's 18 mV of offset, which is about 15 times the assumed noise. The offset narrows the bathtub and leaves the height alone, because it moves the opening without shrinking it.

The model's own eye at the pins in the same runs was 221.7 mVppd and 0.977 UI at ss_cold and 225.5 mVppd and 0.977 UI at tt (PRBS7, 1024 bits a lane, worst of eight lanes, no noise). The budget's pin eye is smaller because it takes every pattern of 67 data and 136 crosstalk cursors, where PRBS7 holds only patterns of seven bits, and because its pads are solved in the chain matrices instead of as single poles.

![Bathtub at ss_cold](plots/bathtub_ss_cold.png)

The plot is made by `python3 scripts/plot_bathtub.py /tmp/hc/budget/ss_cold doc/plots/bathtub_ss_cold.png --corner ss_cold` from the same ss_cold run. It shows the bathtub with the model's offset and with the specification's 18 mV, the trained point and the target rate, with rates below 1e-30 drawn at 1e-30.

## Verification

tests/test_link_budget.py holds cases with known answers, run by `python3 -m pytest -q tests/test_link_budget.py`.

| Case | Checks |
|---|---|
| distribution | two equal cursors give 1/4, 1/2 and 1/4 at -2c, 0 and +2c, unequal cursors give the same four levels in either order, and a cursor between levels keeps the mean |
| main cursor only | with no noise the eye is open to exactly twice the main cursor, with a rate of zero, and half as high halfway up an edge |
| noise | the rate is Q(A / sigma_n) at A / sigma_n of 4, 2 and 40, an offset gives (Q((A - o) / sigma_n) + Q((A + o) / sigma_n)) / 2 for either sign, and the height at 1e-6 is the Gaussian quantile |
| jitter | on a linear edge jitter adds to noise in quadrature (Q(2) from 3 mV and 8 ps on 0.5 mV/ps) on a rising and a falling edge, and the weights keep the Gaussian's variance |
| bathtub | symmetric about the peak of a symmetric pulse, moved by exactly 50 ps with a pulse 50 ps later, narrowed on its early side by a later bit's tail, and a bump five UIs after the main cursor counts as a post-cursor while one five UIs before it lies past the pre-cursors |
| crosstalk | two neighbours close the eye by the sum of their cursors |
| channel | without pads the transfer equals the channel's S21, and the pulse of one volt of incident wave peaks at 0.724 V, as in Channel model, Results |
| offset | the worst data slicer is found with unequal offsets in either order, edge slicers are ignored and a negative gain changes nothing |
| broken inputs | a missing, garbled, repeated, empty, non-finite, negative or miscounted parameter, a missing file, a training log with a missing or garbled figure, failed training or an illegal code, a wrong corner and a bathtub open to its ends all fail |
| command | a run folder made from the nominal file prints every figure with its assumptions, and broken folders exit with status 1 |
