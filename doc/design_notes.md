# Design notes

Each note is a design failure met while the first cut was built at the typical corner, with its cause and the fix that the circuit carries now.

## Peak detector

**Open-loop gain near 60 dB at OUTA = 0.3 V.** The weak-inversion sink and its cascode each need about 0.15 V, and their output resistance rises only slowly with drain voltage, so neither longer channels nor another split of the 0.3 V reached 66 dB. Doubling the op-amp current for the write loop (below) lowered it further, to 57.9 dB at tt and 47.0 dB at ff_hot. The input-referred shift between the write level of G and a 0.3 V read is 0.30 mV at tt and 0.65 mV at ff_hot, where the gain also falls near the top of the swing (G at 1.2 V). This misses the 0.5 mV budget at ff_hot and is still open. Restoring the current density of the cascode bias diodes (XNB2, XPB3), or a gain-boosted output cascode, is the likely fix.

**Write loop starting from the rail.** In arm, H sits at VTH above the baseline, so OUTA is at the top rail. With 8 pF of compensation, G took 300 ns to reach M1's threshold and a 0.3 V peak was missed by 19 mV. A clamp on the compensation node, referenced to a replica of M1, now holds it near M1's threshold in reset and arm.

**Loop gain following M1's transconductance.** M1's gm spans about 100 times from 0.1 to 10 uA, and RC compensation that held 45 degrees at every current needed 8 pF or more, which G could not slew. A diode copy of M1 on G mirrors the op-amp current into M1 and caps the loop gain at high current, so 250 kOhm and 1.2 pF now give 53 degrees at tt.

**Wider op-amp tail.** Doubling the tail to 32 uA alone cut the margin at 1 uA to 40 degrees and made the peak error worse, because the loop gain at high current rose with it. The op-amp now runs at twice the first cut's currents (40 uA tail) with MD twice the size of M1, so that only half of the op-amp's output current is mirrored into M1 and the loop gain at 1 and 10 uA stays where it was.

**Charge added after the peak.** H overshot the peak by up to 16 mV (ss_cold, 0.7 V) before PK tripped, and more at 0.7 V than at 0.3 V. The series R and C from G to VDD keeps the gate drive of the rising edge, so to lift G by about 0.2 V and stop M1, the op-amp must also drive that step through the 250 kOhm. That takes an input error of several millivolts, during which M1 keeps charging H. A 100 kOhm resistor, tried for more margin at 0.1 uA, made it worse (+6.9 mV at tt, 0.7 V). The fix is more op-amp gm for the same step (see the tail above) and less capacitance on G, from M1 at W = 6 um and L = 0.35 um instead of 12 um and 0.5 um. The replica in pk_comp and the clamp device follow M1. The error now spans -1.43 to +2.67 mV over the three corners and amplitudes (peak bench, schematic).

**Buffer ringing in hold.** With only the light load on OUTA in hold, the buffer rang and H moved by 20 to 30 mV through the input pair's gate capacitance. A dummy 2 pF MIM capacitor is switched onto OUTA in hold while S_out is off.

**Keeper too weak.** An nfet_01v8 with L = 2 um and Vgs = 0 leaked less than M1's drain at ff_hot, so H would drift up in arm. The keeper is now an nfet_01v8_lvt with its gate at VTH, which sinks 15 to 35 pA at ff_hot.

**Peak comparator trip.** The write loop lags the pulse by 10 to 20 ns, so M1 still carries a few hundred nA at the peak, and a threshold at 50 nA tripped 30 to 35 ns late. The first cut's replica ran at 200 nA. With the faster write loop, 200 nA tripped 6 ns before a 0.3 V peak at ff_hot, where the bias currents run a third above typical, and PK's trip time spread over 38 ns. The replica of M1 in pk_comp now runs at 100 nA, and PK trips 11 to 39 ns after the peak.

**Phase change seen through the input pair.** When S_h opens after the peak, IN has already fallen a few millivolts below H, so the source of the input pair sits lower than in read, where both inputs are at H. As the buffer settles, the source rises and the pair's gate capacitance lifts H by 0.5 to 0.6 mV at 0.7 V. The term grows with the delay of PK. It is left in the budget.

**Kick of S_in on the input pin.** When S_in opens, its channel charge goes into the 1 kOhm source and rings for a few ns on the pin, up to 15 mV. The measurement leaves out 16 ns round the opening of S_in, and bridges the gap with a parabola where it cuts into the top of the pulse.

**False FOUND at the start of a pulse.** PK from the comparator falls over about 10 ns when a pulse starts. The FOUND flip-flop was clocked by PK itself, and on so slow an edge its master and slave latches were open together, so the high D raced through and FOUND rose at the start of the pulse. Whether it happened depended on the integration method and the step (ff_hot with trapezoidal steps of 1 ns, tt with gear). The flip-flop is now clocked from PK through a kit buffer, whose edges are sharp.

**Flip-flops and coarse steps.** The kit's dfrtp missed PK edges at the default reltol. The configuration sets reltol = 1e-4 and integrates with gear, which does not ring on the flip-flops' internal nodes.

**Operating point of the peak bench.** ngspice's operating point of the peak bench ends in gmin stepping at a state that is not a solution, with the input pin at 0.6 V. The transient leaves it within 0.1 us, long before reset is released, and the measurement starts at 1 us.

## Calibration logic and controller

**Reset at time zero under d_cosim.** d_cosim sets the inputs before any Verilog process runs, so a reset held low from time zero gives no negedge, and the outputs stayed unknown until the first clock edge. The outputs are gated with rst_n so that they take their reset values at once.

**Time reversal in the Icarus shim.** The shim reports an error whenever ngspice steps back by more than one Icarus tick, which a 1 ps tick trips. The module uses `timescale 1ns/1ns`.

**Second analysis with d_cosim.** A deck that runs two analyses fails on the second, because the Icarus image cannot be reused. Decks with the logic run exactly one transient.

**Bias generator feedback.** The ratio devices first drained into a node that was not the PMOS diode, so the loop was open and gave 0.2 uA. They now drain into the diode.

**Bias generator start-up at ss_cold.** With the start-up device bridging the PMOS gate to the NMOS gate, the circuit had a second stable state at 0.19 uA. The start-up device now sinks from the PMOS gate to VSS, with its leaker's gate on the NMOS gate.

**Device length beyond the model bins.** A pfet with L = 50 um has no model ("could not find a valid modelname"), since the bins stop at 20 um. The start-up leaker uses L = 20 um.

**Ringing of the trapezoidal rule in the start-up bench.** The output currents alternated by 2 % step to step during the ramp. The start-up bench integrates with gear.

**Node names that differ only in case.** Inner nodes `rst` and `arm` of chan_ctrl were the ports RST and ARM, because SPICE ignores case. They were renamed.

**Hold race in chan_ctrl at ff_hot.** With 0.5 ns steps, the arm flip-flop took its new D at the same edge. The clock is buffered and the second flip-flop of each pair takes its D through a delay cell.

## Ramp and reference

**Comparator read the ramp late.** A two-stage preamplifier with about 15 ns of delay, latched on the rising edge of CLK, saw the ramp as it was earlier, and calibration picked codes about 1 % high. The comparator now has one fast stage, and its latch decides at the falling edge of CLK, on a TACOUT that has stopped. CMP therefore changes shortly after a falling edge and is steady round every rising edge, where the logic samples it.

**Latch kickback.** Large latch input devices (W = 4 um, L = 0.5 um) on 150 kOhm preamplifier loads reversed a 31 mV input. The inputs are now W = 2 um, L = 0.3 um, with 25 fF on the preamplifier outputs.

**Hysteresis of 2.5 mV.** The NAND inputs of the hold latch loaded the two latch outputs differently, depending on the held state. Equal inverters on both outputs now feed a NOR latch.

**Latch decisions stepped over.** At ngspice's default reltol of 1e-3 with 1 ns steps, the latch's regeneration was stepped over and it decided wrongly. Every bench runs at reltol = 1e-4.

**Trim units matched poorly.** Units of W = 1 um, L = 10 um ran at a gm/I of 16 with 3 % sigma. Units of W = 0.5 um, L = 20 um, of the same area, run at a gm/I of 12 with 2.3 % sigma. This is still 0.38 LSB of 3-sigma DNL at the MSB step, against the 0.3 LSB target.

**Comparator input bent the ramp.** A W = 10 um, L = 2 um input pair made a 2.4 % dip of the slope near VREF. A W = 6 um pair leaves about 1 %.

**Slow start of the reference.** The IREF node carries about 13 pF of mirror gates and slews at 1 uA, so the reference settles about 8 us after the supply. Reset must therefore be held for 10 us after the supply is valid with the clock running. The block benches of the reference and ramp start X and PG near their operating point to save time, and the channel bench shows the real start-up.

## Simulation time

**Whole-channel runs.** The kit's standard cells of chan_ctrl (about 560 transistors) and the 10 MHz clock set the cost of the channel and burst benches: every clock edge takes about 40 time points, and every time point evaluates every device. Device bypass and a 10 ns maximum step, which removes most points between edges, cut the time. A looser reltol would halve it again, but it steps over latch decisions and flip-flop edges, so it is not used. The figures are in the CPU time notes.

**KLU at ff_hot.** With ngspice's KLU solver, the internal nodes of the kit flip-flops rang at ff_hot with steps near 20 ps, so 53 ns of the peak bench took 4 minutes instead of 6 s, and every run at ff_hot ran past its time limit. The default solver is used.
