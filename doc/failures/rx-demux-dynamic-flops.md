# rx_demux24 with dynamic flops

The first lean rx_demux24 used single-phase dynamic flops of eleven devices (a true single-phase clocked flop with an output inverter) in place of the kit reset flops. The receive path bench at tt (`signoff sim signoff/hawserclock.toml rx_path --corner tt`, 2026-12-21, schematic) decided all 132 bits of both runs correctly and spent 423 CPU seconds. Its operating point, however, failed both dynamic and true gmin stepping and converged only by source stepping. With the clocks standing still at the operating point, some inner nodes of every dynamic flop are driven by no device, so the matrix is singular until gmin is added, and the lane bench treats a failed gmin stepping as a failed run.

The flops are now static master-slave flops of two transmission gates, two inverters and two clocked feedback paths (sixteen devices), on clocks shared by the whole demux. The operating point of the same bench converges again by dynamic gmin stepping alone, as it did with the kit flops.
