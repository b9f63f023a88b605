# Channel model

The channel is the project's own board model of about 45 cm of narrow FR4. A signal leaves the transmitting module on 7.5 cm of module trace, crosses a connector, runs 30 cm on the motherboard, crosses a second connector and ends on 7.5 cm of trace on the receiving module. The model carries eight conductors: the data pair, the clock pair and two neighbouring data pairs (left and right) that act as aggressors. It is not the channel of any standard, and no compliance is claimed.

## Structure

Each trace segment of each conductor is a lossless T line followed by an RLGC ladder. The T line holds 70% of the segment's delay. The ladder holds the remaining 30% and all of the loss, split into symmetric pi sections of at most 75 ps. The module traces have 3 sections and the motherboard has 9. The series branch of a section is the DC resistance, four parallel R-L branches for skin effect and the external inductance. The shunt branch is the line capacitance with three series R-C branches for dielectric loss, and it is halved at both ends of a ladder.

The T lines are ngspice `T` elements with `rel=10`. LTRA, TXL and CPL are not used, because LTRA stalls and the other two have no valid AC response.

Each connector is a pi section of 0.175 pF, 1 nH and 0.175 pF on every conductor (53 ohm, 19 ps). The traces are uncoupled, so all coupling is placed in the connectors. Coupled conductors share a mutual inductance of k = 0.05 and 30 fF of mutual capacitance, split evenly between the two sides of the pi section.

| Coupled conductors | Arrangement |
|---|---|
| data p and clock p | clock pair in the row behind the data pair |
| data n and clock n | clock pair in the row behind the data pair |
| left n and data p | left pair beside the data pair |
| data n and right p | right pair beside the data pair |

The pads are not part of the model. A bench places term50 and pad_esd at both ends of every line.

## Ports

The subcircuit is `channel`. The near end is the transmitter side.

| Port | Connects to |
|---|---|
| data_near_p, data_near_n | data transmitter pads |
| data_far_p, data_far_n | data receiver pads |
| clock_near_p, clock_near_n | clock driver pads |
| clock_far_p, clock_far_n | clock receiver pads |
| left_near_p, left_near_n, left_far_p, left_far_n | left aggressor, both ends |
| right_near_p, right_near_n, right_far_p, right_far_n | right aggressor, both ends |
| vss | reference of every line |

## Parameters

The parameters are held only in `PARAMETERS` in hawserclock/channel.py. The netlist circuits/channel.spice is generated from them by `python3 -m hawserclock.channel` and must not be edited by hand. A test fails when the netlist is stale.

| Parameter | Value |
|---|---|
| characteristic impedance | 50 ohm |
| delay | 6.8 ns/m, 3.06 ns in all |
| lengths | 0.075 m, 0.30 m, 0.075 m |
| DC resistance | 12 ohm/m |
| skin resistance | 5.36 mohm/m times the square root of f in Hz |
| loss tangent | 0.02 |
| skin branch corners | 5 MHz, 40 MHz, 320 MHz, 2.56 GHz |
| dielectric branch corners | 0.1, 1, 10 GHz |
| connector | 1 nH, 0.35 pF, k = 0.05, 30 fF mutual |

The skin branches are fitted by non-negative least squares to the DC plus skin resistance from 10 MHz to 4 GHz, with a worst error of 2.5% of the total. The dielectric branches are fitted to 2 pi f C tan delta from 100 MHz to 4 GHz, with a worst error of 5.2%. They are sized from the capacitance of the whole segment, although most of that capacitance sits in the T line. Below 100 MHz the dielectric loss is negligible.

The skin coefficient was chosen to give the 5.25 dB target at 400 MHz. A uniform RLGC line with the same values loses 5.10 dB there. A uniform line needs 5.59 mohm/m times the root of f for the same 400 MHz loss. It stays within 0.2 dB of the model up to 1.2 GHz, and above that the lumped sections add loss, up to 1.35 dB more at 2 GHz.

## Results

Every figure below is from the model. The SPICE figures come from ngspice runs of circuits/channel.spice with 50 ohm at every line end. The analytic figures are from the chain (ABCD) matrices of the same elements in hawserclock/channel.py.

| Figure | Value | Run |
|---|---|---|
| differential loss at 400 MHz, pads excluded | 5.252 dB | `signoff sim` of the channel bench at tt |
| analytic loss at 400 MHz | 5.252 dB | `python3 -m hawserclock.channel` |
| SPICE against analytic loss, 0.1 to 2 GHz | 2.3e-8 dB worst of 20 points | `python3 scripts/plot_channel.py` |
| DC gain | 0.949 | analytic |
| far-end crosstalk at 400 MHz, clock to data | -61.1 dB | analytic, same figure in SPICE within 2% |
| far-end crosstalk at 400 MHz, left or right to data | -67.1 dB | analytic |
| pulse peak, 1250 ps pulse of 1 V incident | 0.724 V at 4.451 ns | ngspice transient and inverse FFT |
| cursors at -1, +1 and +2 UI | 0.006, 0.077, 0.028 V | ngspice transient and inverse FFT |
| SPICE against inverse FFT of the pulse | 7e-5 V worst of peak and cursors, 0.02 ps peak time | tests/test_channel.py |
| transient cost | 5.3 to 8.8 s CPU for 12 ns at 2 ps steps (6020 time points) | ngspice, one thread |

The pulse has 30 ps edges. The inverse FFT uses a record of 131 ns, because the lowest skin branch settles with a time constant of about 30 ns and a shorter record folds that tail back onto the cursors. In a lane run the channel adds about 1 ms of CPU time to every time point. The spread in the cost table comes from the load on the shared machine.

![Differential insertion loss](plots/channel_loss.png)

The figure is generated by `python3 scripts/plot_channel.py`. It shows the analytic loss, the ngspice AC points and the uniform line that matches the model at 400 MHz.

## Pads and termination

term50 is eight 400 ohm segments of rppd (w = 2 um, l = 2.825 um) in parallel. pad_esd holds the kit's diodevdd_2kv and diodevss_2kv clamps, a cap_cmim of 8.4 um by 8.35 um and an estimated 40 fF of pad metal. The kit's bondpad model is empty, so the pad metal is an estimate. The values below come from benches/term50.spice (200 mV DC, the high level) and benches/pad_esd.spice (400 MHz AC with the pad at the 100 mV receive common mode).

| Corner | term50 (ohm) | pad_esd (fF) |
|---|---|---|
| tt | 50.0 | 200.3 |
| ss_hot | 55.1 | 214.0 |
| ss_cold | 54.4 | 209.5 |
| ff_cold | 45.4 | 188.0 |

At tt the pad capacitance is made up of 22.1 fF in the vdd clamp, 31.6 fF in the vss clamp, 106.6 fF of cap_cmim and 40 fF of pad metal.

## Verification

tests/test_channel.py runs ngspice directly, because the channel needs no kit models. It checks that the SPICE AC loss at 400 MHz equals the analytic loss within 0.05 dB. It also checks that the SPICE pulse response matches the inverse FFT of the analytic S21 within 2% on the peak, 3 ps on the peak time and 5 mV on each cursor. Each transient is bounded by its step count (at most twice the stop time over the step). The known-answer cases are a lossless channel, which must pass the pulse whole after 3.06 ns, the DC resistive divider and the pulse area.
