# Design notes

Each note is a design failure met while the first cut was built at the typical corner, with its cause and the fix that the circuit carries now.

## Peak detector

**Open-loop gain near 60 dB at OUTA = 0.3 V.** The weak-inversion sink and its cascode each need about 0.15 V, and their output resistance rises only slowly with drain voltage, so neither longer channels nor another split of the 0.3 V reached 66 dB. Doubling the op-amp current for the write loop (below) lowered it further, to 57.9 dB at tt and 47.0 dB at ff_hot. The input-referred shift between the write level of G and a 0.3 V read is 0.30 mV at tt and 0.65 mV at ff_hot, where the gain also falls near the top of the swing (G at 1.2 V). This misses the 0.5 mV budget at ff_hot and is still open. Restoring the current density of the cascode bias diodes (XNB2, XPB3), or a gain-boosted output cascode, is the likely fix.

**Write loop starting from the rail.** In arm, H sits at VTH above the baseline, so OUTA is at the top rail. With 8 pF of compensation, G took 300 ns to reach M1's threshold and a 0.3 V peak was missed by 19 mV. A clamp on the compensation node, referenced to a replica of M1, now holds it near M1's threshold.

**Loop gain following M1's transconductance.** M1's gm spans about 100 times from 0.1 to 10 uA, and RC compensation that held 45 degrees at every current needed 8 pF or more, which G could not slew. A diode copy of M1 on G mirrors the op-amp current into M1 and caps the loop gain at high current, so 250 kOhm and 1.2 pF gave 53 degrees at tt on the schematic (the resistor is 200 kOhm since, see the crossings notes).

**Wider op-amp tail.** Doubling the tail to 32 uA alone cut the margin at 1 uA to 40 degrees and made the peak error worse, because the loop gain at high current rose with it. The op-amp now runs at twice the first cut's currents (40 uA tail) with MD twice the size of M1, so that only half of the op-amp's output current is mirrored into M1 and the loop gain at 1 and 10 uA stays where it was.

**Charge added after the peak.** H overshot the peak by up to 16 mV (ss_cold, 0.7 V) before PK tripped, and more at 0.7 V than at 0.3 V. The series R and C from G to VDD keeps the gate drive of the rising edge, so to lift G by about 0.2 V and stop M1, the op-amp must also drive that step through the 250 kOhm. That takes an input error of several millivolts, during which M1 keeps charging H. A 100 kOhm resistor, tried for more margin at 0.1 uA, made it worse (+6.9 mV at tt, 0.7 V). The fix is more op-amp gm for the same step (see the tail above) and less capacitance on G, from M1 at W = 6 um and L = 0.35 um instead of 12 um and 0.5 um. The replica in pk_comp and the clamp device follow M1. The error now spans -1.43 to +2.67 mV over the three corners and amplitudes (peak bench, schematic).

**Drop across S_h at ss_cold.** On the extracted core the peak error at ss_cold and 0.7 V was +4.70 mV, against -0.21 mV on the schematic without wire loads. S_h, a regular NMOS with its gate at VDD, had little overdrive at 1.7 V and -20 C with its source at 0.7 V, so D stood up to 0.42 V above H while M1 charged H through it. After the peak the charge on D, about 20 fF on the extracted core, ran into H. S_h is now an lvt NMOS placed beside the gate switches, which cuts the drop to about 40 mV and shortens D's track, and the error there is +1.55 mV (extracted, with the changes below). Since D follows OUTA in hold, the lower threshold adds no leakage onto H.

**Op-amp output near its floor at ss_cold.** On the rising edge of a 0.7 V pulse at ss_cold the op-amp drove G down to 0.27 V, where its output cascode runs out of room and the loop slows, so the error bends upwards from 0.5 to 0.7 V. Halving M1's degeneration (XRS, XRD and the replica's XRR) gives G about 50 mV more room and took the 0.7 V error at ss_cold from +2.20 to +1.54 mV, and at ff_hot from +2.99 to +2.60 mV, in copies of the extracted deck. A wider input-pair tail (for its headroom at 0.7 V), a lower cascode bias and a regular-threshold M1 were tried in the same copies and did not remove the bend.

**Buffer ringing in hold.** With only the light load on OUTA in hold, the buffer rang and H moved by 20 to 30 mV through the input pair's gate capacitance. A dummy 2 pF MIM capacitor is switched onto OUTA in hold while S_out is off.

**Recovery of the compensation node after a read.** In hold and read, XPU holds G at VDD and Z followed it through XRZ, while the clamp was off. After re-arming, the clamp, slow because its node Q is driven by 40 nA against XQC's Miller capacitance, needed about 1 us to bring Z back near M1's threshold, and a pulse arriving within 0.35 us of re-arming was held 9 to 13 mV low. A switch that opened XRZ outside arm kept Z from rising, but froze it at the level that the last write had left, below the clamp's. A pulse 0.4 us after the next re-arming was then held 4.4 mV low (re-arming bench, tt, 0.3 V, extracted), and the switch's capacitance on G cost up to 5 deg of write-loop margin. The switch was taken out. The clamp now stays on in every phase (XQS's source goes straight to VSS), so Z sits at its level through hold and read, at the cost of about 3 uA through XRZ in those phases.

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

**Node names that differ only in case.** Inner nodes `rst` and `arm` of chan_ctrl were the ports RST and ARM, because SPICE ignores case. They were renamed. The same happened again when READ became a port: the inner net `read` and its wire load were the port's, and ngspice stopped on a device defined twice. The flip-flop now drives the port READ directly.

**Hold race in chan_ctrl at ff_hot.** With 0.5 ns steps, the arm flip-flop took its new D at the same edge. The clock is buffered and the second flip-flop of each pair takes its D through a delay cell. The clocked part of the controller has since moved into the logic (`sahel_ctrl`), where the race cannot occur.

**Cost of the clocked controller.** The six kit flip-flops of the reset count, the PK qualification, the end-of-read synchronizer and the arm state, with their clock buffer and hold delays, toggled at every clock edge and held the whole channel to about 45 CPU minutes a run. They are now `sahel_ctrl` in SystemVerilog, beside `sahel_cal` under `sahel_logic`, in the one d_cosim instance, and ARMED enters the channel through a kit buffer. The first 6 us of the channel deck fell from 477 s to 253 s of CPU.

**Idle kit cells still cost.** What stayed of chan_ctrl (16 delay cells for the switch order, ten output buffers and two flip-flops, about 300 transistors) took 45 % of the remaining CPU although nothing in it switched during calibration, because every device is loaded at every time point. Each switch-order step is now one RC section (a 25 kOhm high_po resistor and a 100 fF MIM capacitor) into a kit buffer, the gates drive the switches directly, and the calibration's ramp controls are merged with OR gates, since FOUND is always clear while CAL is high. chan_ctrl is now about 100 transistors, and the same 6 us take 141 s.


## Ramp and reference

**Comparator read the ramp late.** A two-stage preamplifier with about 15 ns of delay, latched on the rising edge of CLK, saw the ramp as it was earlier, and calibration picked codes about 1 % high. The comparator now has one fast stage, and its latch decides at the falling edge of CLK, on a TACOUT that has stopped. CMP therefore changes shortly after a falling edge and is steady round every rising edge, where the logic samples it.

**Latch kickback.** Large latch input devices (W = 4 um, L = 0.5 um) on 150 kOhm preamplifier loads reversed a 31 mV input. The inputs are now W = 2 um, L = 0.3 um, with 25 fF on the preamplifier outputs.

**Hysteresis of 2.5 mV.** The NAND inputs of the hold latch loaded the two latch outputs differently, depending on the held state. Equal inverters on both outputs now feed a NOR latch.

**Latch decisions stepped over.** At ngspice's default reltol of 1e-3 with 1 ns steps, the latch's regeneration was stepped over and it decided wrongly. Every bench runs at reltol = 1e-4.

**Trim units matched poorly.** Units of W = 1 um, L = 10 um ran at a gm/I of 16 with 3 % sigma. Units of W = 0.5 um, L = 20 um, of the same area, run at a gm/I of 12 with 2.3 % sigma. This is still 0.38 LSB of 3-sigma DNL at the MSB step, against the 0.3 LSB target.

**Comparator input bent the ramp.** A W = 10 um, L = 2 um input pair made a 2.4 % dip of the slope near VREF. A W = 6 um pair leaves about 1 %.

**Slow start of the reference.** The IREF node carries about 13 pF of mirror gates, and once it is near its final level it settles with a time constant of C/gm, about 0.5 us at tt, so the last decade to 0.1 % alone takes more than 1 us. After a 100 ns supply ramp the OTA first slews PG down across the 2 pF of its zero network at the 1 uA tail current, which takes about 1.5 us. XMP then charges the 8 pF on X with up to 13 uA, XMP2 copies that current into XMNO, and IREF is pulled 0.2 V below its final level and settles from there. The start-up bench shows it on the schematic: the ramp current, averaged over four clock periods, is within 0.1 % of its final value after the times below, counted from the end of the supply ramp with the clock starting there.

| Corner | 10 us ramp | 100 ns ramp |
|---|---|---|
| tt | 4.2 us | 7.1 us |
| ss_cold | 7.3 us | 9.1 us |
| ff_hot | 8.7 us | 6.6 us |

At ff_hot the period averages scatter by about 0.1 % from period to period in steady state, so the 10 us figure there is set by that scatter more than by the circuit.

With that loop the reset minimum that covered every corner was 10 us, not the 3 us aimed at, and the block benches of the reference and ramp started X and PG near their operating point to save time. The loop has since been replaced (see the reference loop through the gate line, below).

**Start-up aid, not yet found.** Two parts were tried and taken out again. In the reference, a copy of the OTA's X-side current flagged X within about 40 mV of VREF. Until then a PMOS charged X directly, the zero network was preset to the gate voltage of a copy of XMP at the bias current, and NI was held off. The reference then delivered its final current 1.5 us after a 100 ns ramp at tt. With NI held off, though, IREF is left near VDD and must then slew at 1 uA, so this part only helps together with an aid on IREF. In the TAC, a resistor between IREF and the unit gates carried the gates' charging current, and a comparator across it pulled the gates down while the diode was a few % short of IREF. The gates slewed in under 0.5 us but overshot by 0.17 V. While the gates of the 20 um units fall, their drains give up their share of the channel charge, so the diode's drain current stays near zero until the gates have passed their final level, and the comparator, which sees that drain current, holds the aid on. The resistor also let the clock ripple of XMNO reach IREF. Slewing the gates faster than about 0.4 V/us defeats any sensing at the drain, so a working aid needs a landing level that does not come from the diode itself.

**Third start-up aid, and the loop's zero as the limit.** The third part took its landing level from the ramp units themselves. While an aid signal was high, the off side of every steering switch went to IREF instead of VSS, so the 82.5 units of the fixed part, the trim bits and the half-LSB cell, which are all steered off in reset, joined the 67-unit diode, and a copy of XMNO 1.23 times as wide sank their share of the unit current. Every unit then runs at its final current density, and IREF settles with C/gm of 150 units instead of 67, about 0.2 us at tt instead of 0.45 us. The aid was timed by a bench source in a copy of the start-up deck at tt, with no timer in the blocks. Ended 4 us after a 100 ns ramp, it brought IREF back from 0.11 V to within 0.5 mV of its level in 1.4 us, and the ramp current was 0.7 % low when it ended. The current still came within 0.1 % only 6.9 us after the ramp, against 6.7 us without the aid, because NI had not settled. Ended at 2.5 us, during the overshoot of NI, the aid made things worse (7.4 us), since the wider sink pulled IREF further down.

The limit is the zero network of the reference loop (400 kOhm and 2 pF, 0.8 us). After a 100 ns ramp, PG slews at the 1 uA tail for about 2.5 us, X overshoots to 0.82 V, NZ is left 40 mV below its level, and the loop then recovers with the time constant of its zero. With every node of the reference started at its operating level (X, PG, NZ, NI and IREF as initial conditions, supply already up), the ramp current still took 2.4 us to come within 0.1 % at tt, and with NZ started 10 mV off it took 4.8 us. NZ must therefore land within about 1 mV of a level that the switched-capacitor current sets. A replica of XMP on the bias current cannot give that, because at ss_cold the bias generator delivers 0.78 uA and the reference about 1.14 uA, the ramp current at mid code (start-up deck, schematic). A fast loop during the aid, with four times the OTA tail current and Rc halved, brought NZ within 2 mV of its level by 2.3 us. The larger tail, though, moves the loop's equilibrium by about 1.5 mV on X and NZ, so the return to normal operation left a 0.5 % error that again decays with the 0.8 us of the zero (0.37 % 3.9 us after the ramp). Halving Rc alone leaves PG slewing at 1 uA and gained nothing. None of these parts is in the circuit, and the reset minimum stays at 10 us.

A working aid therefore needs both halves. The IREF half above can be one of them, because it is switched off with the aid signal and leaves only the off leakage of two small switches on IREF, but it has been run only in the start-up deck and not against the stability, calibration and channel rows. The loop half must slew PG fast and still settle to exactly the equilibrium of normal operation, for example with a slew assist that is off within a few tens of mV of VREF and a smaller Rc during the aid. Its timing must end about 1 us before reset, so that the mismatch of the extra units and of the copy of XMNO has decayed when calibration starts.

**Reference loop through the gate line.** The fourth attempt replaced the loop, because its zero network and the IREF node were two slow poles, and no preset of either settled the ramp current to 0.1 % in 3 us. The reference now drives IREF, the gate line of the TAC mirror, itself and closes its loop through a replica of the ramp units. The OTA compares X with VREF on a 1.1 MOhm load, for a gain near 7. Its output G drives an NMOS follower (nfet_01v8_lvt with its body on its source, in an isolated p-well) that holds IREF against a 6 uA sink, so the 8 pF of the gate line has a pole near 3 MHz instead of the diode's C/gm of 0.45 us. Eighteen units of W = 0.5 um and L = 10 um, with their gates on IREF, source X, and two 30 fF capacitors in antiphase draw 2 C f X from it. X, with 8 pF, is then the only slow node. The loop crosses near 0.6 MHz with 67 to 71 degrees of margin at the three corners (AC analysis of a copy of the start-up deck with the loop broken at G and the switched capacitors replaced by 1.6 MOhm, schematic). The load step of the stability bench now barely moves the loop, so that bench reads an overshoot of 0.18 to 0.29 %.

The finite gain leaves X between 5 mV below and 45 mV above VREF, depending on the corner, and the untrimmed current follows it. With 17 replica units the untrimmed slope came near nominal (precal error -3.3 % at tt in the channel deck), and the trim LSB with it close to 1/67 of the nominal slope, so the model bench fitted it at 1.48 % at ss_cold against the 1.5 % of its row. Eighteen units leave the untrimmed slope 5 to 9 % low (cal bench, no mismatch: -8.5 % at tt, -5.3 % at ss_cold, -8.5 % at ff_hot, codes 22, 19 and 22), and the LSB at 1.36 to 1.41 %. Because X has no DC load in an operating point, it would float up and leave the reference off at the start of a deck with a fixed supply. A clamp flag (HF) discharges X once the X side of the OTA carries 0.9 uA, 75 to 95 mV above VREF, which is beyond the offset of every corner.

At start-up a second flag (LF) holds a 10 uA charger on X and pulls IREF down from VDD while X is more than about 70 mV below VREF. X overshoots by a few mV when LF releases, and only the switched capacitors bring it back, at about 70 mV/us. The mirrors that feed LF and HF from the diode of the OTA's X side are kept small (W = 0.5 um, L = 1 um). With the first sizes (W = 1 um, L = 2 um) the added clamp flag slowed that node, X overshot by 33 mV at ss_cold, and the settling after a 100 ns ramp grew from 2.7 to 3.3 us. The 1.3 MOhm load of the first version also left the loop ringing with a period near 1 us after start-up at ss_cold, and 1.1 MOhm settles it in 2.4 us instead of 2.9 us (copies of the start-up deck at reltol = 1e-5).

The start-up bench gives these settling times of the ramp current to 0.1 %, counted from the end of the supply ramp (`signoff sim` of the start-up bench, schematic):

| Corner | 10 us ramp | 100 ns ramp |
|---|---|---|
| tt | 1.7 us | 2.0 us |
| ss_cold | 1.7 us | 2.4 us |
| ff_hot | 1.8 us | 1.8 us |

The reset minimum is therefore 3 us at every corner. The channel and burst decks release reset 3 us after the supply is valid, and the cal deck now ramps its supply in 100 ns and releases reset 3 us later. No deck of the reference presets a node any more, and the stability bench starts from its operating point. With reset released at 3 us the channel deck at tt took 479 s of CPU and 33,888 time points, against 609 s and 46,135 with 10 us (`signoff sim`, with other runs on the machine).

Four failures were met on the way:

- A PMOS diode load on the OTA output (pfet_01v8_lvt next to a current source) set G with little parasitic capacitance, but the OTA's offset then moved the diode's share of the current, and with it the gain, by ten times over the corners. The loop oscillated at ss_cold and was slow at ff_hot, so the resistor load came back.
- Replica units of L = 20 um have a drain transcapacitance that puts a right-half-plane zero near 1 MHz, which cost 30 degrees at the crossover. Units of L = 5 um moved that zero out of the way, but tracked the 20 um units of the TAC only within 5 % over the corners. L = 10 um tracks them within 2 %.
- The TAC's cascode gate PC starts near VDD after a fast supply ramp, and with 0.25 uA in XMNC it took up to 1.5 us at ss_cold to come down, while the cascodes starved the ramp. XMNC and XMPC now carry 1 uA in four fingers of the first sizes, so PC keeps its level and lands within about 0.5 us.
- The period-to-period scatter of the ramp current, left open since the first switch became an NMOS alone, is the solver's. A copy of the start-up deck at reltol = 1e-5 shows a peak-to-peak scatter of the single-period averages of 0.03 % at tt, against 0.34 % at 1e-4, and the period average of IREF wanders by 14 uV instead of 0.2 mV. The start-up bench therefore ran at reltol = 1e-5, and with the new reference it took 205 to 248 s of CPU a corner, against 70 to 80 s before. It has since returned to 1e-4, because it now judges the currents against bands of their designed values instead of 0.1 % of their own final values (see the start-up bench).

The TAC's diode (XMD and XMDC) no longer sets the gate line. It only loads the follower, so a change of its unit count no longer moves the ramp.

The new parts cost supply current: the channel deck at tt draws 121.9 uA against 115.6 uA before, and the start-up deck 39.9 uA against 27.4 uA. The ripple on IREF is 0.9 mV peak to peak at tt, 0.7 mV at ss_cold and 1.2 mV at ff_hot, against 1.1 mV at tt before (copies of the start-up deck, schematic).

**Half-LSB cell of the model bench at ss_cold.** The model bench fitted the half-LSB cell at 0.69 nA at ss_cold, against 7.3 and 8.7 nA at tt and ff_hot. Its ramp deck presets X and PG and measures its three ramps 2.2 to 5.6 us after the start, while the old reference was still settling there, by about 1 % over the three ramps. A copy of that deck with the old circuits fits 0.69 nA, as the bench does, and 7.54 nA with the ramps 12 us after the start. With the present reference the same copy, otherwise unchanged, fits 8.16 nA at ss_cold, and so does the model bench itself. The TAC's half-LSB cell is therefore sound. The deck no longer presets the reference, which now starts from its operating point.

**Latch clocked every cycle.** The cal comparator's latch evaluated at every falling edge of CLK, after calibration too, and its nodes alone cost about 70 time points at every clock edge of a calibrating deck. The latch clock is now a NOR of CLK with RUN, RST and HALF, so the latch evaluates once a trial, in the hold cycle, and stays in precharge while the ramp runs, while it is reset and once calibration is done. The NOR latch behind it holds CMP at a logic level throughout.

**Non-overlap generator on the clock.** The two-phase generator of the reference used seven kit cells, with two inverters of delay on each phase, so every clock edge rippled through six cells one after the other. Each transition costs ngspice 10 to 15 time points at reltol = 1e-4. A pair of cross-coupled NORs with one inverter for the PMOS switch now gives a non-overlap of one NOR delay with four cells and half the chain. Together with the stopped latch clock this cut the time points of the cal bench by 22 % and its CPU time by about a fifth. At tt without mismatch the search still ends at code 22, and the slope after calibration moved from +0.50 % to +0.32 % (schematic, cal deck).

**Bias currents with clocked loads.** With the reference and the ramp as loads, the bias outputs carry a clock ripple of about 8 % peak to peak through the cascode outputs, so the start-up bench judges every current on its average over each clock period.

## Start-up bench

The start-up bench ramps the supply once a run and starts the 10 MHz clock when VDD is valid (the end of the ramp). The ramp time is the deck's parameter `tramp`: 10 us for the specification's row bias_startup, and 100 ns and 1 ms for the project's row startup_ramps, which holds the settling to 3 us, the reset minimum stated in the README. The bench averages each bias output (ib_pd, ib_pk, ib_tac, ib_ref) and the mid-code ramp current into the held TACOUT (`iramp`) over every clock period, and compares each average with the output's designed value at the run's corner. `settle_us` is the time from VDD valid to the end of the last period in which any output lay outside its band. The record ends 6 us after VDD valid, so an output that never reaches its band, or leaves it again, reads 6 us and fails both rows. Neither an operating point nor the record's own tail enters the figure, because a switched-capacitor loop has no DC operating point and a self-biased loop can settle in a wrong state.

### Designed values

The post script computes the designed values from the run's process, temperature and res and cap corners, which signoff passes in its environment, so the crossings of `make crossings` get their own values. A process or passive corner that the post script holds no value for fails the run.

| Output | Designed value | Band |
|---|---|---|
| ib_pk, ib_tac, ib_ref | branch current I of the beta multiplier | ±30 % |
| ib_pd | 2 I | ±30 % |
| iramp | 67 / 18 · (10 um / 20 um) · 2 VREF f (C_sc + 2 fF) | ±20 % |

The beta multiplier's XMN1 and the four units of XMN2 share their gate, so the source of XMN2 sits at I R = Ut (v(I / Is) − v(I / 4 Is)), with v(i) = 2 ln(exp(√i) − 1) from the EKV model, which holds from weak inversion (I R = Ut ln 4) to strong. R is the kit's high_po_0p35 of 55 um from its model card: the sheet and head resistance at the res corner, the width offset of the transistor corner, and the body's temperature coefficients about 30 C. It agrees with the kit's resistor in ngspice within 0.1 % at -20, 27 and 85 C. The specific current Is of nfet_01v8 at W = L = 2 um was fitted to the kit's model of one device at each transistor corner (EKV fit from 20 nA to 5 uA, VDS = 0.5 V, at -20, 27 and 85 C), and a power law of the absolute temperature with exponent 1.2 follows it within 3 %.

The ramp current is the switched-capacitor current 2 VREF f C_sc, carried by the 18 replica units. A ramp unit of twice the replica's length carries half a replica unit's current, and the mid code steers the 51 fixed units and the 16 units of bit 4 to TACOUT. C_sc is the kit's MIM of 3.8 um at the cap corner (area capacitance and edge growth of its model card) plus the 2 fF wire load of the switched node, and f is measured from the record's clock.

The bias band of ±30 % is the usual allowance for a resistor-set generator across corners. The equation leaves out the different drain voltages of XMN1 and XMN2 and of the two PMOS of the core, and the generator delivers 9 to 15 % more than it at every corner and crossing, which leaves at least 15 % of the band. The second state that the first start-up had at ss_cold (0.19 uA, described above) and the stuck generator of the slip below lie far outside it. The ramp band of ±20 % stays inside the trim range of about ±23 %, beyond which calibration cannot recover the slope. The ramp current lies 1 % below to 8 % above its designed value. The equation takes X at VREF, while the OTA's finite gain leaves it up to 45 mV (5.6 %) above.

### Figures

The runs below are `signoff sim` of the start-up bench on the schematic (tt, ss_cold and ff_hot) and of the crossings configuration (worst of the five crossings).

| Corner | settle_us, 10 us ramp | 100 ns ramp | 1 ms ramp | Bias error | Ramp error |
|---|---|---|---|---|---|
| tt | 0.70 us | 0.80 us | 1.40 us | +10.8 % | +3.9 % |
| ss_cold | 0.60 us | 1.10 us | 1.60 us | +9.9 % | +4.5 % |
| ff_hot | 0.90 us | 0.80 us | 1.10 us | +12.5 % | +7.2 % |
| crossings, worst | 0.80 us | 1.30 us | 1.60 us | +14.5 % | +8.1 % |

The ramp current is the last output to enter its band after every ramp, since the switched capacitors draw current only once the clock runs. The bias outputs are within their bands at VDD valid after the 10 us and 1 ms ramps, and within 0.2 us of it after the 100 ns ramp.

The bench no longer prints the reference's settling to 0.1 % of its final value (`iref_settle_us`). It was judged against the record's own tail and needed reltol = 1e-5 to rise above the solver's scatter, at about 7 CPU minutes for three corners. The 3 us reset minimum rests instead on the calibration rows, whose decks release reset exactly 3 us after VDD valid and hold the slope after calibration within ±2 %.

`idd_ua` is now the time average of the supply current over the last ten clock periods, 24.5 uA at tt. The earlier figure of 39.7 uA was the plain mean of the time points over the last 2 us, which the short steps at every clock edge weight towards the switching current.

### Slip and cost

The fault `fault_startup` (`tests/faults/turn_off_left_out.patch`) leaves the start-up's turn-off device XMNK out of bias_gen, so XMNS keeps sinking from the PMOS diode. At tt the bias outputs then settle at 29.4 and 19.8 uA, the ramp current at 29.2 uA and the supply at 257 uA, and bias_startup reads 6.0 us against its 5 us at tt, ss_cold and ff_hot (`signoff sim` in a patched copy). The earlier bench read 0 us, met, on the same slip.

The deck runs at the configuration's reltol = 1e-4 with one transient a run. The clock edges bound the time step once the clock runs, so the maximum step matters only during the ramp, where it is a thousandth of the ramp time (at least 50 ns), and the 1 ms ramp costs no more than the others. A run takes 13 to 26 s of CPU, so the nine runs of the two rows take about 3 minutes and the three runs of the fault about 1 minute, against 63 to 81 s a run for the earlier deck with its two transients at reltol = 1e-5 on the same machine (134 to 154 s in the clean-clone run of 94a3c08).

## Simulation time

**Whole-channel runs.** The kit's standard cells of chan_ctrl (about 560 transistors) and the 10 MHz clock set the cost of the channel and burst benches: every clock edge takes about 40 time points, and every time point evaluates every device. Device bypass and a 10 ns maximum step, which removes most points between edges, cut the time. A looser reltol would halve it again, but it steps over latch decisions and flip-flop edges, so it is not used. The figures are in the CPU time notes.

**KLU at ff_hot.** With ngspice's KLU solver, the internal nodes of the kit flip-flops rang at ff_hot with steps near 20 ps, so 53 ns of the peak bench took 4 minutes instead of 6 s, and every run at ff_hot ran past its time limit. With the clocked flip-flops moved into the logic, KLU no longer rings (the peak bench at ff_hot took 11 s with either solver), but it gained nothing on the whole channel at tt either (12.1 CPU minutes against 11.0 with the default solver), so the default solver stays.

**XSPICE devices tighten the time step.** Once a deck holds an XSPICE device, ngspice cuts the truncation tolerance trtol from 7 to 1 ("Reducing trtol to 1 for xspice 'A' devices"), which doubles the time points of every clock edge. Its option xtrtol would restore 7, but it moved the calibrated slope of the cal bench by 0.12 % (code 22 either way), so it is not used.

**FOUND at time zero after a failed operating point.** At ff and 1.9 V, -20 C, the operating point of the early-read deck fails and the transient starts with nodes near half supply. FOUND rose for 0.2 ns at 0.4 ns, long before reset was released, and the measurement counted a false event. Events are now counted only after RST_N rises, because the channel makes none while it is held in reset.

**Stages on the clock.** The clean-clone run of 6f9521d took 161 CPU minutes, over the budget of 150, and the burst alone 20.1 minutes, over its 20. The channel's clock went through a clkbuf_2 and then the reference's inverter, two NORs and the inverter that drove the PMOS half of the first switch, so every edge rippled through five or six stages. The first switch is now an NMOS alone, since X sits at 0.8 V and the NMOS still has 0.2 V or more of overdrive at ss_cold, and the reference and the ramp take CLK without the buffer. At tt the channel bench fell from 52,893 to 46,066 time points and from 852 to 508 CPU seconds, and the burst from 1203 to 733 seconds (`signoff sim` of a8cfa93, with other runs on the machine). The cal bench at tt without mismatch still ends at code 22, with the slope after calibration at +0.36 % against +0.32 %, and the channel rows at tt moved by less than 0.4 % of slope, 0.05 mV and 2.8 ns. In the clean-clone run of 4a887ae every row stayed met, but the start-up bench's settling of the ramp current to 0.1 % now reads 11.5 and 11.9 us at tt against 4.2 and 7.1 us before. The current is within 0.15 % from 7 us on, and its four-period average scatters by about ±0.1 % from one period to the next, which the 0.1 % test of the bench now sees at tt as well as at ff_hot. The scatter is the simulator's: at reltol = 1e-5 the single-period averages of the present reference scatter by 0.03 % peak to peak at tt instead of 0.34 %, so the start-up bench runs at that tolerance (see the notes of the reference).

**Long PWL sources.** The first spectra decks carried each Poisson train as one PWL source of up to 200,000 points, and a run of 2,000 pulses had not ended after 23 CPU minutes. ngspice searches a PWL source's points from the start at every evaluation, so the cost grows with the square of the train: a test deck with only a resistor on such a source took 9 minutes, against 10 s with XSPICE's file source, which reads its table in order. The spectra decks now read the train through a file source. The first trains also had time points closer than the printed precision, which ngspice reported as non-increasing, so the times are now written to 13 digits and points closer than 1 ps are merged.

**Supply ramp of the channel bench.** The channel bench ramped the supply over 2 us before the 10 us of reset. It now ramps it in 100 ns, the fast case of the start-up bench, which saves 1.9 us of clocked simulation in each run. At ss_cold and ff_hot the rows moved by at most 0.06 % of slope, 0.02 mV of amplitude and 0.6 ns of time (ramp slope -0.05 and +0.88 %, amplitude -0.64 and +1.89 mV, time -8.9 and +14.9 ns, `signoff sim` of the channel bench against the clean-clone run of d19a04c).

## Reference and ramp rows

The stability bench of the reference (iref_step) now steps the load of the reference loop and then weighs the trim units, and the cal bench times every decision of the cal latch. The rows below, all but iref_stability, are the project's own. Each was run once on the design and once on a slip planted in a copy of the project, at the corners that it names. Every figure in this section comes from `signoff sim` on the schematic of iref_sc, tac and bias_gen, with the decks and figure code of 4cc5637, and the cal bench also runs the logic through d_cosim.

| Row | Figure | Limit | Corners |
|---|---|---|---|
| iref_stability (specification) | `iref_step.overshoot_pct` | at most 20 % | all three |
| iref_settle | `iref_step.settle_us` | at most 1 us | all three |
| trim_weight | `iref_step.weight_error_lsb` | -0.3 to 0.3 LSB | all three |
| trim_msb_dnl | `iref_step.msb_dnl_lsb` | -0.3 to 0.3 LSB | all three |
| half_lsb_step | `iref_step.half_lsb` | 0.45 to 0.55 LSB | all three |
| cal_latch_margin | `cal.latch_margin_ns` | at least 40 ns | tt, 10 mismatch seeds |

### Load step of the reference

The first stability bench switched all five trim bits together. The trim units hang behind their cascodes outside the loop, so the loop hardly saw the step, and iref_stability read 0.1 to 0.3 % whatever the loop's margin. With the OTA load XRG raised from 1.1 to 1.7 MOhm, a loop that rings on start-up, that bench still read 0.17 % at ss_cold.

A step of VREF through its 1 kOhm source is no better. The OTA drives the gate line through the follower, so the ramp current follows VREF at once with the OTA's gain and only comes back as X catches up. In a trial deck a 4 % step of VREF lifted the period-averaged ramp current from 0.78 uA to 2.36 uA at tt on its way to 0.81 uA, about 50 times its final change (about 40 times at ss_cold), whatever the damping of the loop.

The bench therefore steps the clock. The two switched capacitors are the loop's load on X, so a clock that goes from 10 to 10.5 MHz is a 5 % load step, made by the real switches and phase generator. The deck starts from its operating point, and the step comes 3.5 us later, once the reference has settled. The ramp current, with TACOUT held at 0.6 V, is averaged over each clock period. Over the next 2 us the bench takes the overshoot past the final value as a share of the step (row iref_stability), and the time from the step until every period average stays within 10 % of the step round the final value (row iref_settle). The reference must be within 0.1 % of its final current at the end of the 3 us reset minimum, which is three decades, so the row allows a third of that time for the first decade. The settling time is counted in whole periods of the faster clock (95.2 ns).

To see the loop fail, set XRG in `circuits/iref_sc.spice` to `l=1700` in a copy of the project and run `signoff sim signoff/sahel_peak.toml iref_step --corner ss_cold` there. The loop gain then rises by about half, and the ramp current rings with a period near 1 us, ten clock periods, which the period averages follow.

| Corner | Overshoot | Settling | XRG 1.7 MOhm: overshoot | XRG 1.7 MOhm: settling |
|---|---|---|---|---|
| tt | 3.7 % | 0.48 us | 24.8 % | 0.76 us |
| ss_cold | 8.5 % | 0.57 us | 39.7 % | 1.33 us |
| ff_hot | 2.0 % | 0.48 us | 8.4 % | 0.38 us |

The variant fails iref_stability at tt and ss_cold and iref_settle at ss_cold. The current steps by 4.3 to 4.9 %. In the first two periods at the faster clock it moves the wrong way, by up to a sixth of the step at ss_cold, before the loop answers. Solver scatter leaves about 1 % of the step on the overshoot (2.5 to 3.7 % at tt in copies with unrelated slips in the TAC).

### Trim weights and the half-LSB cell

After the load step, the same deck switches the half-LSB cell on at code 0 for twelve periods and then holds codes 1, 2, 4, 8, 16 and 31 for five periods each. After each switch the first whole period is dropped and the rest are averaged, and code 0 is the last five periods before the first switch. The LSB is the current from code 0 to code 31 divided by 31. A bit's weight is the current that it adds to code 0, in LSB, and `weight_error_lsb` is the weight error of the worst bit, with its sign. The DNL at the MSB step is the weight of bit 4 less the weights of the other four, less one LSB. `half_lsb` is the step of the half-LSB cell, in LSB.

An error in one bit's weight is the DNL at the major transition into that bit, so both trim rows hold the 0.3 LSB target of the trim units. The rows run without mismatch, where the weights must be exact to within the bench's own scatter. The half-LSB cell must centre the residual of the search, which the slope budget holds within ±0.75 % at an LSB of 1.5 %. That needs exactly half an LSB. The row allows 0.05 LSB either way, which moves the residual by 0.075 % at that LSB, out of the 0.25 % margin of the slope budget.

| Corner | LSB | Worst weight error | MSB-step DNL | Half-LSB step |
|---|---|---|---|---|
| tt | 16.1 nA | +0.020 LSB | -0.024 LSB | 0.502 LSB |
| ss_cold | 18.6 nA | -0.016 LSB | +0.014 LSB | 0.507 LSB |
| ff_hot | 14.2 nA | +0.018 LSB | -0.029 LSB | 0.507 LSB |

Each slip below is a change of `circuits/tac.spice` in a copy of the project.

| Slip | Row | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| two of the four units of bit 2 (XMU2_2, XMU2_3) drain into ND1, the node of bit 1 | trim_weight | -1.99 LSB | -1.94 LSB | +2.01 LSB |
| one unit of bit 4 (XMU4_15) left out | trim_msb_dnl | -0.91 LSB | -0.90 LSB | -1.09 LSB |
| an inverter on HALF before XGH, so the cell is on during the trials and off after them | half_lsb_step | -0.49 LSB | -0.50 LSB | -0.49 LSB |

The miswired bits leave the MSB-step DNL where it was (+0.10, +0.17 and -0.04 LSB), because bit 4 and the sum of the other bits do not change. Bits 1 and 2 are off by nearly the same amount, so the sign of the worst one varies from corner to corner. The unit left out of bit 4 also fails trim_weight (-0.46 to -0.49 LSB).

At reltol = 1e-4 the solver lets G and the gate line wander by about 0.1 mV from one clock period to the next, which moves a single period average of the ramp current by about 0.05 %, or 0.03 LSB. Averaging three periods a code, and ten for the half-LSB cell, leaves the bench a scatter of about 0.03 LSB on the MSB-step DNL (from the same 26 seeds run in two decks that differ only in their start, below). When a trial deck switched the half-LSB cell at code 31, its first two periods at ss_cold read up to 0.1 LSB below the later ones. The cell is therefore switched at code 0, where the current and its scatter are smallest, and held longest.

### Trim DNL under mismatch

The MSB-step DNL was run with 30 mismatch seeds at tt, outside CI:

    signoff sim signoff/sahel_peak.toml iref_step --corner tt --samples 30

No row of the bench has samples, so signoff runs the bench on 30 seeds and prints the spread of every figure. The 30 runs take about 15 CPU minutes. The deck was run in a copy whose supply ramps up in 100 ns, with the clock and RUN starting from the end of the ramp and the clock step still at 3.5 us, because from the operating point four of the 30 seeds (2, 14, 18 and 25) left the ramp current below 1 nA up to the step. In seed 2 the operating point leaves X at 1.797 V with the clamp flag HF low, although the X side of the OTA then carries the whole tail, which points at the mismatch of the flag's small mirror against its 0.9 uA threshold. The switched capacitors then take about 10 us to pull X down. After the supply ramp every seed started.

| Figure, 30 seeds at tt | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|
| MSB-step DNL | +0.018 LSB | 0.123 LSB | -0.173 LSB | +0.289 LSB |
| Worst weight error | +0.024 LSB | 0.087 LSB | -0.095 LSB | +0.236 LSB |
| Half-LSB step | 0.500 LSB | 0.019 LSB | 0.470 LSB | 0.557 LSB |

One seed puts the half-LSB step at 0.557 LSB, outside the 0.45 to 0.55 LSB of its row, which runs without mismatch. Three sigma of the MSB-step DNL is 0.37 LSB (0.39 LSB with the mean), against the 0.3 LSB target of the trim units. The 26 seeds that started in both decks differ by 0.047 LSB sigma from one deck to the other, so the bench's own scatter is about 0.033 LSB a run, and the mismatch alone gives a sigma of 0.118 LSB, or 0.35 LSB at three sigma. This is close to the 0.38 LSB estimated from the 2.3 % sigma of a unit, and misses the target.

Every trim unit and both units of the half-LSB cell are separate instances, so each draws its own mismatch. The fixed part (51 units), the TAC's diode (67 units), the cascodes and the replica in iref_sc (18 units) are written with `m`, and ngspice gives each of them one draw, as for a single device. The fixed part is in every code, so its draw cancels in every weight. The replica's draw scales the unit current, and with it every weight and the LSB, so it cancels in figures given in LSB. The diode and the cascodes set no current. The DNL figure is therefore not widened or narrowed by the shared draws, while the absolute currents, and the spread of the calibrated code, are.

### Cal latch timing

The cal latch decides at the falling edge of CLK in the hold cycle of each trial, and the logic samples CMP at the rising edge that ends it. The cal bench now saves the latch nodes (`v(xtac.la)`, `v(xtac.lb)`). For each of the five trials it takes every decision between the stop of the ramp (CAL_RUN falling) and half a period after the sampling edge. A decision is a split of LA and LB past half supply, or an edge of CMP. `latch_margin_ns` is the least time over the trials from the last decision to the sampling edge, negative when the latch moves after it, and `latch_after_stop_ns`, printed only, is the least time from the stop of the ramp to the first decision. The logic's timing constraints (`flow/sahel_logic.sdc`) give CMP an input delay of 60 ns after the edge before, so the row holds the margin at 40 ns.

The row has the ten seeds at tt of ramp_slope_mismatch, so the two rows share their runs of the bench. Over those seeds the margin is 49.00 to 49.19 ns and the time after the stop 49.90 to 49.95 ns, with ramp_slope_mismatch at -0.88 to +0.63 % as before.

To see it fail, clock the latch on the wrong edge: in a copy, feed XIC1 from an inverter on CLK, so that the latch evaluates while CLK is high. The latch then decides 0.7 ns after the ramp stops, and once more 0.55 ns after the sampling edge, because CLK rises there before CAL_RST stops the latch clock. With two seeds the margin reads -0.61 and -0.57 ns, and ramp_slope_mismatch still passes (-0.17 and -0.05 %).

### Cost

The iref_step deck runs 9.5 us instead of 7.5 us. At tt it took 11,714 time points against 8,791 and 22.7 CPU seconds against 19.7 (21.7 against 16.8 at ff_hot, 26.8 against 19.0 at ss_cold), run one after the other with other runs on the machine. The cal deck only saves two more nodes: 32,053 time points either way at tt, and 110.4 against 107.8 CPU seconds.

## Layout

pd_core is drawn by `layout/pd_core.py`, a klayout.db script that `make layout` (part of `make build`) runs with `$PYTHON_EXE`. It writes `build/layout/pd_core.gds`, with pd_opamp and pd_core_body flat in one top cell, and `build/layout/pd_core.spice`, the two schematics without their estimated wire loads, which LVS compares against. `signoff run signoff/pd_core.toml` checks DRC in the kit's KLayout deck and in Magic, LVS, and the read-buffer phase margin on the extracted core alone.

![pd_core layout](img/pd_core_layout.png)

Each device is drawn in its own cell from the kit's layers. Gates run vertically, the source and drain lines lie on the channel side of the diffusion and the gate lines and body tap on the other side, all as horizontal metal 1. The cells sit in two rows, p-channel devices and the MIM capacitors above a routing channel and n-channel devices and the resistors below it. From every line a metal 2 stub drops to a metal 1 track of its net in the channel. The supplies have a track at each edge of the channel, joined at its left end.

| Part | As drawn |
|---|---|
| XP1, XP2 | pfet_01v8_lvt, 8 fingers of 10 um each, in two rows of ABBA and BAAB units with a dummy at each end, in their own n-well tied to S and inside a ground ring |
| XM1, XMD | pfet_01v8_hvt, L = 0.35 um, fingers of 3 um, as ABBA units (one finger of M1 and two of MD in each half) |
| XN1, XN2 | 16 fingers of 12.5 um each |
| XRZ | 12 res_high_po_0p35 segments in series, 11 of 19.81 um and one of 19.83 um |
| XRS, XRD | one res_high_po_0p35 segment each |
| C_H, dummy load, XCC | cap_mim_m3_1, top plate (H, DUM, Z) on metal 4 |

To change a device, edit its line in `devices()`: width, length and number of fingers. Its place is its position in `UPPER` or `LOWER`, read left to right. The script stops with a message if a stub finds no free column or a port reaches no device.

In the clean-clone run of 94a3c08, `signoff run signoff/pd_core.toml` gives SIGNOFF PASS on the extracted core: 23,934 um2, 1,178 fF of wiring capacitance, and a worst read-buffer phase margin of 70.2 deg over the three corners (worse of hold and read). With commit 466c055 it gave 25,123 um2 and 1,171 fF.

**Wire loads in the schematic.** LVS refuses a schematic with ideal capacitors, and circuits/pd_core.spice and circuits/pd_opamp.spice still carry the estimated wire loads for the channel benches. The build writes a copy without the `Cw_` lines, and `signoff/pd_core.toml` points LVS at it. The estimates are the total capacitance of each net in the extraction of the drawn core, so that the schematic and the extracted core agree.

**Latch-up distance.** With 20 um fingers, the far end of XN1 and XN2 lay more than 15 um from their tap, and Magic reported LU.2. Every finger is now 12.5 um wide or less.

**Stub ends on via2.** A metal 2 stub ended 0.06 um past a via2, under the 0.085 um that two adjacent edges need. The MIM stubs now end in a 0.4 by 0.5 um pad.

**N-well edge on the first device of a row.** The well of each run of p-channel devices was cut 0.045 um inside the first diffusion, because `db.DBox(box)` on a DBox rounds it to whole units. The KLayout deck does not check the well's enclosure of p diffusion, and Magic does. The box is now copied with `dup()`.

**Hold node coupling.** In the first placement, the H track ran beside IN and HOLD_B, with 15 fF to IN and 4 fF to HOLD_B. Since HOLD_B switches after S_h opens, that alone would move the held value by about 3 mV. H now runs between two ground tracks laid along its whole length, and its stubs keep 1.2 um from every other stub. Its largest coupling to a switching net is 0.56 fF, to SAMP.

**Write-loop margin on the extracted core.** The op-amp output (OUTA and FB), G and D carry 17 to 24 fF each where the schematic first estimated 3 fF, and the write-loop phase margin fell by about 5 deg on the extracted core. Placing the op-amp output stage, its switches, M1 and XRZ next to each other brought it from 36 to 40 deg at ff_hot with the first sizes. With 250 kOhm in XRZ it was 48.4 deg at tt, 51.6 deg at ss_cold and 49.6 deg at ff_hot, and with 200 kOhm it is 52.2, 54.8 and 53.0 deg (write_pm bench, extracted, commit e266cdb), always worst at 0.1 uA of charging current.

**Threshold layer moved a row.** Drawing S_h as an lvt device made its cell 0.055 um wider on the left, because the lvtn layer encloses the diffusion by 0.18 um and the implant only by 0.125 um. The lower row shifted, and the stub search found no free column for XPU's supply lines. Devices with a threshold layer now start their diffusion 0.055 um in, so that every cell keeps the implant as its left edge.

**Stub columns after a resize.** When M1, MD and the bias diode XNB0 were redrawn smaller, the lower row moved left against the upper one, and the script found no free stub column for RD_B over XRS. XNB0 is drawn as two fingers of 5 um, so that the rows keep their alignment.

## Peak-detector rows

Five rows of the project hold four parts of the peak detector that the specification's rows do not see: the guard of S_h in hold, the keeper in arm, the stated latency of the time stamp and the arming against PK. Each was shown failing once on a slip planted in a throw-away copy of the tree. The figures below come from `signoff sim` runs of the tree of commit 82de34a on the extracted pd_core, with the other blocks as schematic.

**Guard of S_h in hold.** In hold, S_gd ties D to OUTA, so S_h has only the buffer's offset across it. The droop row cannot see the guard. With S_gd's gate tied to VSS in both the schematic and the layout script, the droop over 10 us at ff_hot moved from 0.080 to 0.116 mV at 0.3 V and from 0.031 to -0.004 mV at 0.7 V, while D floated on M1's off current to 358 and 360 mV above H. The droop bench therefore prints D - H (`hold_d_minus_h_mv`), the sample of largest magnitude over the same 10 us as the droop, and the row `hold_guard` holds it within ±10 mV. With the guard in place it reads +0.39 mV at 0.3 V and +0.04 mV at 0.7 V.

**Keeper in arm.** In arm a few pA reach H, which move 2 pF by less than 1 uV in the 0.5 us before the pulse, below the transient's own error at reltol = 1e-4. The slope of H over that window, which the droop bench printed before, read 61.6 mV/ms at ff_hot and 0.3 V while H wandered by ±10 uV. The `arm_leak` bench holds pd_core in arm with static phase levels, forces H from 0.24 to 0.30 V with a source, and takes the net current onto C_H from the operating point at each level. It lowers gmin to 1e-15 S, because the default 1e-12 S across M1's drain junction alone feeds about 1.5 pA into H (the net current at VTH read 2.37 pA with it and 0.82 pA without). The row `arm_drift` divides the current with H 10 mV above VTH by the nominal 2 pF. It must lie between -50 mV/ms (a keeper of at most 100 pA) and 0 (H pulled back towards VTH). The keeper was taken out by tying XKS's gate to VSS.

| Case (arm_leak bench) | Net current at VTH | at VTH + 10 mV | Drift at VTH + 10 mV |
|---|---|---|---|
| ff_hot | +0.82 pA | -2.84 pA | -1.42 mV/ms |
| ff_hot, keeper out | +1.72 pA | +1.25 pA | +0.62 mV/ms |
| tt | +0.014 pA | -0.006 pA | -0.003 mV/ms |
| ss_cold | +0.006 pA | +0.006 pA | +0.003 mV/ms |

The row runs at ff_hot alone. At ss_cold the keeper does not quite beat 6 fA, so H rises by about 1 mV in 0.3 s of idle arm, which no pulse notices.

**Stated latency.** A time stamp subtracts a latency of 28 ns (`LATENCY` in `sahel/measure.py`) from the read time, and a latency stated 20 ns wrong leaves `channel_time` inside ±50 ns. The channel bench now prints the measured latency from the true peak to FOUND less the stated one (`latency_error_ns`), and the row `latency_error` holds it within ±5 ns at tt, where the latency was taken. One channel run at tt measured 27.72 ns, so the figure is -0.28 ns. With `LATENCY` at 48 ns in a copy of the measurement code, the post script on the same waveform gave -20.28 ns, while `channel_time` read +24.0 ns and passed.

**Arming against PK.** Each test pulse of the re-arming bench crosses VTH 350, 250, 150, 100, 50, 0 or -100 ns before the clock edge that can arm the channel. The logic arms only after PK has been high for one whole clock period, and a live PK low clears the qualification at once. In the runs below PK fell 15 to 39 ns after the crossing (least at ff_hot and 0.7 V, most at ss_cold and 0.3 V), so the channel must keep the two pulses that cross at or after the arming edge, and must not arm on the five that cross 50 ns or more before it. The bench counts the test pulses kept and, for every test pulse whose arming is still in force when the pulse falls back through VTH, the delay from the crossing to that arming. The row `rearm_kept` requires exactly 2 kept, and `rearm_arming` requires the latest arming to come at most 25 ns after the crossing, halfway between the edges that the stimulus places at 0 and 50 ns. The fall of PK in the table was read from the same runs with `v(pk)` added to the saved vectors.

| Corner, amplitude | PK's fall after the crossing | Latest arming after the crossing | Test pulses kept |
|---|---|---|---|
| tt, 0.3 V | 28.6 to 30.8 ns | +1.08 ns | 2 |
| tt, 0.7 V | 17.9 to 18.7 ns | +1.46 ns | 2 |
| ss_cold, 0.3 V | 37.6 to 39.1 ns | +1.17 ns | 2 |
| ss_cold, 0.7 V | 23.3 to 24.2 ns | +1.54 ns | 2 |
| ff_hot, 0.3 V | 24.2 to 27.1 ns | +1.03 ns | 2 |
| ff_hot, 0.7 V | 15.0 to 15.8 ns | +1.41 ns | 2 |
| tt, 0.3 V, synchronous clear | 28.5 to 30.8 ns | +100.87 ns | 4 |
| tt, 0.7 V, synchronous clear | 17.5 to 18.7 ns | +101.36 ns | 4 |

With the clear of PK made synchronous in `sahel_ctrl`, the stale qualification armed the channel at the edge after PK fell, on the pulses that cross 50 and 100 ns before the arming edge. At 0.7 V both were held within 1.3 mV of their peaks, so `rearm_false` and `rearm_error` passed. At 0.3 V the pulse armed 100 ns after its crossing was held 23.3 mV high, which `rearm_error` caught as well.

## Crossings

The shortest benches are run once at the crossings of the supply, temperature, process and passive ranges by `make crossings`, on the extracted core. The figures are in the crossings results.

**A deck that signoff cannot read stops the call.** signoff reads every deck of a `signoff sim` call before it runs any, so a cal bench that had lost its logic include voided the other block benches at every crossing. The cal bench has a call of its own, so a failure of it is written down and the others still run.

**Write-loop margin follows the passives.** At ss_rc_low the write loop had 41.7 deg at 0.1 uA on the extracted core against the row's 45 deg, while the CI corners gave 48.4 to 51.6 deg. At 0.1 uA the gate node's resistance, XRZ in parallel with MD's 1/gm, and its capacitance set a pole near the crossover, and the low passives raise the op-amp's bias and lower C_H, which moves the crossover up. XRZ is now 200 kOhm instead of 250 kOhm, which lowers that resistance and the loop gain together, and the margin is 45.9 deg at ss_rc_low and 52.2 to 54.8 deg at the CI corners (write_pm bench, extracted, commit e266cdb). The price is a larger charge after the peak, which the halved degeneration of M1 paid back.

**Compensation node left high after a short read.** In the early-read bench, the 0.3 V pulse that followed a 60 ns read was held 10 to 13 mV low at ff_cold_high and ff_rc_high, because Z had risen towards VDD through hold and read and the clamp had not pulled it back before the pulse. The clamp now stays on in every phase (see the peak detector notes), and every event of the early-read bench is now held within -0.6 to +3.8 mV at the five crossings.

**FOUND edge from a failed operating point.** At ff_cold_high the operating point of the early-read bench ends at a state with most nodes near half supply, and FOUND swung high for 0.2 ns at the start of the transient, inside reset. Events are now counted only after reset is released, and early_read_false is 0 at every crossing.

## Logic

Two command benches of `signoff/sahel_peak.toml` check `sahel_logic` outside the channel. Neither depends on a corner, so each runs once. Run them from the project's root after `make build`:

    signoff sim signoff/sahel_peak.toml logic_reset
    signoff sim signoff/sahel_peak.toml flow

### Reset test

`sahel/benches/logic_reset.py` compiles `benches/logic_reset_tb.sv` with the three files of `rtl/` (`iverilog -g2012`) in the run folder and runs it in `vvp`. The testbench holds two copies of the logic with every input unknown for 250 ns. The inputs then become defined (PK high, CMP, READ and RREQ low) and the 10 MHz clock starts. The cold copy has RST_N low from that moment, and the warm copy has it high for three rising edges first. Each is held in reset for two clock periods and released 20 ns after a falling edge. Every output bit of both copies is compared at falling edges: in reset, in the two periods of the reset synchronizer, in the first trial and after calibration, when the search has ended at code 31 and PK has armed the channel.

| Figure | Meaning |
|---|---|
| `unknown_outputs` | output bits, over both copies, that were x or z at any comparison (row logic_reset, at most 0) |
| `wrong_outputs` | comparisons of a known bit that gave the wrong value |
| `checks` | bit comparisons made, 210 |

A wrong value with no unknown bit fails the bench, since the figure would read 0. Wrong values that follow an unknown bit are only counted, because the row fails already. The bench fails as well when the compile or the simulation fails, or when a count is missing from the log.

### OpenROAD flow

`sahel/benches/flow.py` runs the stock flow (`make -f $FLOW_HOME/Makefile`, target finish) in the run folder, with WORK_HOME there and one thread (NUM_CORES = 1), so that nothing is written under `$FLOW_HOME`. The flow's own `make lvs` fails as installed and is not run. The design's settings are in `flow/config.mk` and its constraints in `flow/sahel_logic.sdc`.

| Setting | Value |
|---|---|
| Platform | sky130hd |
| Front end | SYNTH_HDL_FRONTEND = slang (Yosys's built-in `read_slang`) |
| Corners | slow: sky130_fd_sc_hd__ss_n40C_1v60, fast: sky130_fd_sc_hd__ff_n40C_1v95 |
| Clock | 100 ns, uncertainty 0.2 ns for setup and 0.05 ns for hold |
| Derate | 5 % early and late, on cells and nets |
| Inputs | driven by sky130_fd_sc_hd__buf_2, CMP at most 60 ns after the clock and the others at most 20 ns, all at least 0 ns |
| Outputs | 10 fF each, at most 20 ns, at least 0 ns |
| Floorplan | 30 % core utilization, placement density 0.55 |
| Repair | HOLD_SLACK_MARGIN = 0.1 ns, SKIP_CTS_REPAIR_TIMING = 1, POST_CTS_TCL = `flow/post_cts.tcl` |

CMP gets 60 ns because the comparator's latch decides at the falling edge. The port budgets count from the registers' mean clock arrival (`at_mean_arrival` from `/opt/signoff/sdc.tcl`). After the tree, `flow/post_cts.tcl` sets `::clock_tree_built`, reads the SDC again under the name SAHEL_LOGIC_SDC, repairs timing and legalizes. After the final report's extraction, `flow/corner_slack.tcl` writes the worst setup and hold slack at each corner to `6_corner_slack.rpt`.

| Figure | Source |
|---|---|
| `violations` | the last DRC count of the detailed router plus the nets of the last antenna check, both from the route log (row flow_violations, at most 0) |
| `setup_slack_ns`, `hold_slack_ns` | the worse of the two corners in `6_corner_slack.rpt` (rows flow_setup and flow_hold, at least 0) |
| `power_uw` | the larger total of the two corners in the power section of `6_finish.rpt`, at 10 MHz with the flow's default switching activity, an estimate for the datasheet |
| `cpu_min`, `wall_min` | CPU and wall time of the whole flow |

A missing report or a value that cannot be read fails the bench.

| Figure | slow | fast | Bench figure |
|---|---|---|---|
| Setup slack | 38.071 ns | 39.362 ns | 38.071 ns |
| Hold slack | 0.469 ns | 0.156 ns | 0.156 ns |
| Total power | 16.2 uW | 24.3 uW | 24.3 uW |

The routed block has 0 DRC and 0 antenna violations. These figures come from the flow bench of commit b412f67, on the routed layout with the flow's own extraction. The flow took 2.9 CPU minutes in one thread, and pin access took about 42 s of that in each of global and detailed routing. The reset test takes about 2 s, and gives unknown_outputs = 0 and wrong_outputs = 0 in 210 checks at commit 79161e6.

**No corner option for the worst slack.** This OpenROAD's `report_worst_slack` takes no `-corner` (STA-0562), which stopped the final report. The slack report reads `sta::worst_slack_scene` for each corner instead.

**Slow library.** The flow first timed its slow corner with the hot ss library (100 C, 1.60 V). On the routed block the cold one (-40 C, 1.60 V) gave 0.24 ns less setup slack, because at 1.60 V the kit's cells are slower cold than hot. At 1.95 V the cold ff library gave less hold slack than the hot one (0.094 against 0.106 ns), so both corners now use the cold libraries.

**ABC's target period.** ORFS takes ABC's target period, in picoseconds, from the first `-period` of the SDC, which would have made it 100 ps. `flow/config.mk` sets ABC_CLOCK_PERIOD_IN_PS to 100000.

**Planted logic fault.** The fault_logic entry applies `tests/faults/cycle_left_out_of_reset.patch`, which leaves the trial cycle count of sahel_cal out of its reset. In simulation the count then stays unknown, so CAL_RUN is unknown from the first trial on and the search never ends. On a patched copy of commit 79161e6 the reset test gives unknown_outputs = 2 (CAL_RUN of both copies) and wrong_outputs = 42, against 0 and 0 without the patch. It needs no build, because the bench compiles from `rtl/`.

## Logic bench

The logic bench runs the RTL of `sahel_logic` through d_cosim against the Verilog-A model of the channel. Each deck holds `sahel_logic_cosim`, `sahel_peak_model` (pd_core with pk_comp), `sahel_ramp_model` (iref_sc with tac) and `chan_ctrl_model`, wired as in `sahel_channel` (`benches/logic_bench_channel.inc`). The inputs come through 100 Ohm with 1 ns edges, the pulses are CR-RC2 shapes through 1 kOhm from a 0.2 V baseline, and PDOUT drives 2 pF. Run it with `signoff sim signoff/sahel_peak.toml logic_bench` after `make build`. The command `python3 -m sahel.benches.logic_bench` writes each deck from `benches/logic_bench.sp` and the stimulus of its case, runs one transient a deck in its own folder, and prints one line a case, then `failures`, `cases` and its CPU time. Each deck leaves `deck.sp`, `stimulus.inc`, `deck.log` and the record `logic_bench.dat` in its folder under `build/signoff/sahel_peak.sim.logic_bench/spec/logic_bench/tt/`, so you can rerun a failing case with `ngspice -b deck.sp` there.

`chan_ctrl_model` has the ports and the function of chan_ctrl. OpenVAF compiles continuous-time models only, so each kit flip-flop becomes two smooth latches on state nodes held between 0 and 1 V: a primer that is set while the clock input is low, and the output, set from the primer while the clock input is high. Both are cleared by the flip-flop's reset. The clock inputs (PK for FOUND, RREQ for READ) use separate thresholds at 30 % and 70 % of the supply, so the two latches are never open together on a slow edge of PK. The release of FOUND after ARMED and each step of the switch order are RC lags of 2.5 ns, which cross half level 1.7 ns after their input, as in chan_ctrl.

| Case | Deck | Passes when |
|---|---|---|
| cal_below_range, cal_code_21, cal_code_10, cal_above_range | one search each, at the scale of the untrimmed current that puts VREF half an LSB above the ramp of the code named, or at 0.95 and 1.05 of the ends of the trim range | five trials of 16 periods, each bit kept exactly when the ramp that the trial saw stayed below VREF, the final code that of the model's equation, DONE within 95 cycles of the release, then DONE high, CAL, CAL_RUN and CAL_RST low and the code steady |
| cal_during_pulse | sequence, 0.7 V pulse at 4 us | no FOUND and no ARMED during calibration, the same trials and code as the search without the pulse (the second search of the deck), the next pulse (A) found and read |
| early_read | sequence, pulse A (0.7 V) with a request from 50 ns before its peak | READ ignores the early request, A is read by the next request |
| short_read | sequence, pulse B (0.5 V) with a 60 ns request that holds no rising clock edge | B is read, the channel leaves hold, and pulse C (0.3 V) is found and read |
| reset_in_read | sequence, RST_N low for 0.4 us while C is read | ARMED, FOUND, READ and DONE low and CAL high within 10 ns, the search runs again within 95 cycles, pulse D (0.7 V) is found and read |
| cal_nominal | sequence, the second search (scale 1) | as the search decks |
| read_no_pulse | sequence, a request with no pulse | FOUND and READ stay low and the channel stays armed for 2.5 us from the request |
| rearm | ten cycles of a 0.3 V primer read out, then a 0.7 V pulse 475 to 565 ns after the end of that read, 10 ns apart | every primer read, no false event, and every test pulse kept is read |

The expected code is the largest one whose ramp stays below VREF (plus the model's `cmp_offset`) at the end of a trial, with the ramp model's own parameters and the 0.2 pF TACOUT load, half-LSB cell off:

V = scale (ramp_fixed + ramp_lsb code) 16 T / (c_ramp + 0.2 pF)

It saturates at 0 and 31 outside the range. An event belongs to a pulse when FOUND rises from 60 ns before to 150 ns after its peak at the pin, and every other rise of FOUND after the release is a false event. The held value is taken 150 ns after READ rises, or 5 ns before it falls if the read is shorter, and must lie within the specification's ±4 mV of the peak at the pin. A deck that fails to run, a missing vector or an unreadable record stops the command with a non-zero exit.

With commit 1182f64 (the model's defaults, fitted at tt on the schematic), `signoff sim signoff/sahel_peak.toml logic_bench` gives 0 failures in 11 cases in 45 CPU seconds. Every held value lies between +0.51 and +1.07 mV, and three of the ten test pulses of the re-arming case are kept.

| Case | Result |
|---|---|
| cal_below_range | code 31, DONE after 92 cycles |
| cal_code_21 | code 21, equation 21 |
| cal_code_10 | code 10, equation 10 |
| cal_above_range | code 0 |
| cal_nominal | code 21, equation 21 |
| cal_during_pulse | code 21, the same search as without the pulse, next pulse held +1.06 mV |
| early_read, short_read, reset_in_read, read_no_pulse | pass |
| rearm | 3 test pulses kept, worst +1.07 mV, no false event |

**Ramp model one LSB low.** Every trial ramp of `sahel_ramp_model` came out one trim LSB below its equation (-1.01 LSB at every scale), so every search inside the range ends one code high. OpenVAF evaluates k*(c + c*x) as x when k*c is 1, so the term `2.0*`LEVEL(trim1)` of the trim code, with LEVEL written as 0.5 + 0.5*tanh, gives tanh instead of 1 + tanh. The code is then one less than the trim bits at every setting. Optimization level 0 gives the same result. Writing LEVEL as 0.5*(1.0 + tanh(...)) removes the error: every search then ends at the code of the equation, with trial ramps within 0.34 mV of it. Every level of the model is now written in that form.

**Time points at every HOLD edge.** The first set of decks took 129 CPU seconds. Up to 3,100 time points fell within 1 ns of a rising edge of HOLD, because the step from write to read phase was a charge on H proportional to ddt of LEVEL(hold), which the step control must follow while LEVEL(hold) climbs its exponential tail. Neither a faster nor a slower HOLD edge from chan_ctrl_model changed the count. The step now enters the op-amp of the model as an input offset in hold, so that OUTA = H + shift with no derivative, and the bench fell from 86 to 100 CPU seconds to 45. The agreement of the model bench at tt moved from +0.013 to +0.010 mV.

## Planted faults

The faults check of signoff plants each `[[fault]]` of a configuration in a copy of the project and its build, and expects a check that passes on the clean tree to fail. The patches are in `tests/faults/`, and each begins by saying that it is a deliberate test bug.

| Fault | Configuration | Patch | Slip | Caught by |
|---|---|---|---|---|
| fault_layout | `signoff/pd_core.toml` | `input_pair_crossed.patch` | `input_pair()` of the layout script crosses the gates, so the units draining into F1 are gated by INN and those draining into F2 by H | lvs |
| fault_circuit | `signoff/sahel_peak.toml` | `read_cleared_by_armed.patch` | the READ flip-flop of chan_ctrl takes a high D and is cleared by ARMED instead of FOUND, so a request made before the peak sets READ, and the end of that read resets the channel before the event is read | spec row early_read_lost |
| fault_logic | `signoff/sahel_peak.toml` | `cycle_left_out_of_reset.patch` | the trial cycle count of sahel_cal is left out of its reset, so CAL_RUN is unknown after reset | spec row logic_reset |
| fault_circuit_model | `signoff/sahel_peak.toml` | `replica_units.patch` | the replica of the ramp units in iref_sc is drawn with 13 units instead of 18, so every ramp unit carries 40 % more current | spec row model_ramp_lsb (the fitted trim LSB rises from 1.36 to 1.85 % at tt) |
| fault_startup | `signoff/sahel_peak.toml` | `turn_off_left_out.patch` | the start-up's turn-off device XMNK is left out of bias_gen, so the start-up never releases and the bias outputs settle near 29 and 20 uA | spec row bias_startup (6.0 us against 5 us at every corner) |

The layout patch changes one line of `input_pair()` with one line of context on each side, so it still applies when the sizes in `devices()` change. The copy rebuilds the GDS with `make layout`. The circuit patch needs no build, because the benches read chan_ctrl from `circuits/`.

With commit 17f93c4, `signoff run signoff/pd_core.toml --only faults` passes in 8 s: netgen reports XP1 and XP2 wired differently. On the schematic, the early-read bench of the same commit gives early_read_lost = 1 at tt, ss_cold and ff_hot with the circuit patch, and 0 without it.

Note that `--only faults` on `signoff/sahel_peak.toml` first runs the whole spec check on the clean tree, because the fault compares against its result. That takes hours. In a full run the clean result is already there, and the fault costs only the three early-read runs, about 2 CPU minutes. To try the fault alone, run `signoff sim signoff/sahel_peak.toml early_read --corner tt` in a patched copy.

## Rows and the slips that fail them

Every row must be able to fail. The table names, for each row of both configurations, a slip that fails it, and the run that showed it. A slip marked "not run" is argued from the circuit and was not simulated. Where the row's bench holds pd_core, a slip in pd_core was planted in the schematic and run with `--schematic` against the schematic of the clean tree, since the benches otherwise read the core from its layout. Every run was `signoff sim` in a throw-away copy of the tree named, on the schematic of the other blocks.

### Rows of the specification

| Row | Slip | Figure on the slip | Run |
|---|---|---|---|
| peak_error | S_h's gate tied to VDD, so S_h stays on in hold and the buffer feeds its own input | +61.2 mV at tt, 0.5 V (clean tree +1.13 mV) | copy of ee92153, `--schematic` |
| peak_sigma | the same slip: H then drifts at the op-amp's offset over R_on C_H | sigma 56.1 mV over 30 seeds at tt (clean tree 0.33 mV) | copy of ee92153, `--schematic` |
| droop | a leak of more than 100 pA onto H in hold. No single slip that was planted reached it, because the kit's switches on H leak tens of pA at most at ff_hot. At 0.7 V the keeper left connected in hold gave -0.167 mV, S_r at minimum length +0.053 mV, S_r as an lvt device +0.087 mV and S_r ten times wider at minimum length +0.008 mV, against -0.057 mV for the clean tree (copies of 41dcfb7, `--schematic`), and S_gd left open moved it from 0.080 to 0.116 mV at 0.3 V on the extracted core (Peak-detector rows above) | within the row | |
| read_pm | the dummy 2 pF on OUTA in hold (XSD1, XSD2, XCD1, XCD2) left out | 5.6, 1.2 and 18.4 deg at tt, ss_cold and ff_hot (clean tree 72.5 to 73.4 deg) | copy of ee92153, `--schematic` |
| write_pm | the compensation resistor XRZ shorted, so the zero is lost | 8.2, 10.9 and 8.9 deg (clean tree 58.5 to 63.9 deg) | copy of ee92153, `--schematic` |
| ramp_slope | the cal comparator's inputs swapped (XM1A on VREF, XM1B on TACOUT), so the search runs to code 0 | -33.1 % on the cal bench, which runs the same search | copy of ee92153, cal bench, 2 seeds at tt; channel not run |
| ramp_slope_mismatch | the same slip | -33.1 and -32.5 % | as above |
| cal_cycles | trials of 20 cycles instead of 18 in sahel_cal (LastCycle 19, RunEnd 18) | 102 cycles from the release of reset to DONE | copy of ee92153, cal bench at tt; the channel counts the same edges |
| precal_error | none: a stretch row with no limit, printed only | | |
| channel_amplitude | S_h's gate tied to VDD (as for peak_error) | not run on the channel bench; +61.2 mV on the peak bench, whose hold is shorter | |
| channel_time | the cal comparator's inputs swapped: a slope 33 % low reads a read 1 us after the peak about 330 ns short | not run on the channel bench | |
| burst_amplitude | S_h's gate tied to VDD | not run | |
| burst_time | the cal comparator's inputs swapped | not run | |
| supply_current | XMNK left out of bias_gen (fault_startup), which raises every bias current about 15 times | not run on the channel bench; the start-up bench's supply rose from 24.5 to 257 uA at tt | copy of 41dcfb7, start-up bench |
| bias_startup | XMNK left out (fault_startup) | 6.0 us at tt, ss_cold and ff_hot (limit 5 us) | fault_startup in CI |
| iref_stability | the OTA load XRG at 1.7 MOhm instead of 1.1 MOhm | 24.8 % at tt and 39.7 % at ss_cold (limit 20 %; clean tree 3.7 and 8.5 %) | Reference and ramp rows above |
| model_agreement | the figure itself misses at ss_cold, where the model's peak error differs from the transistors' by +1.25 mV (row model_agreement_corners) | +1.25 mV | clean-clone run of c0504d6 |
| logic_bench | the search in sahel_cal clears the trial bit when CMP is low instead of high | 5 failures in 11 cases | copy of ee92153 |
| logic_reset | the trial cycle count left out of the reset (fault_logic) | outputs left unknown | fault_logic in CI |
| flow_violations | a die too small for the logic's cells and their routes | not run | |
| flow_setup | the clock period of `flow/sahel_logic.sdc` written in the wrong unit (0.1 instead of 100 ns) | not run | |
| flow_hold | the hold repair of the flow skipped, with 0.156 ns of hold slack after it today | not run, and not certain to fail | |
| peak_error_50ns | none needed: the stretch row misses today (-74.8 mV at ss_cold) | | |
| amplitude_inl | XRZ shorted (as for write_pm), so the write loop rings by an amount that depends on the pulse's slope | not run | |

### Rows of the project

| Row | Slip | Figure on the slip | Run |
|---|---|---|---|
| rearm_false | FOUND's clear released as soon as ARMED rises instead of after S_g has closed, so the return of OUTA to the rail sets FOUND (DR1) | not run | |
| rearm_error | S_h as a regular NMOS, as before commit 318a326 | +4.5 to +4.9 mV at ss_cold and 0.7 V on the extracted core | clean-clone run of d19a04c (design review R12) |
| rearm_arming | the clear of PK made synchronous in sahel_ctrl | +100.9 ns at tt, 0.3 V, and +101.4 ns at 0.7 V (limit 25 ns) | Peak-detector rows above |
| rearm_kept | the same slip | 4 test pulses kept instead of 2 | as above |
| early_read_false | FOUND's clear released as soon as ARMED rises (as for rearm_false) | not run | |
| early_read_lost | READ taking a high D and cleared by ARMED (fault_circuit) | 1 lost event at every corner | fault_circuit in CI |
| hold_guard | S_gd's gate tied to VSS | D - H 358 and 360 mV (limit ±10 mV) | Peak-detector rows above |
| arm_drift | the keeper left out (XKS's gate tied to VSS) | +0.62 mV/ms (limit -50 to 0) | Peak-detector rows above |
| latency_error | LATENCY stated as 48 ns | -20.28 ns (limit ±5 ns) | Peak-detector rows above |
| model_agreement_corners | misses today at ss_cold | +1.25 mV | clean-clone run of c0504d6 |
| model_ramp_lsb | the replica drawn with 13 units (fault_circuit_model) | 1.854 % at tt (limit 1.5 %) | fault_circuit_model in CI |
| startup_ramps | XMNK left out | 6.0 us after the 100 ns and the 1 ms ramp at tt (limit 3 us) | copy of 41dcfb7 |
| iref_settle | XRG at 1.7 MOhm | 1.33 us at ss_cold (limit 1 us) | Reference and ramp rows above |
| trim_weight | two units of bit 2 drained into bit 1's node | -1.99, -1.94 and +2.01 LSB (limit ±0.3) | Reference and ramp rows above |
| trim_msb_dnl | one unit of bit 4 left out | -0.91, -0.90 and -1.09 LSB (limit ±0.3) | Reference and ramp rows above |
| half_lsb_step | the half-LSB cell inverted, on during the trials and off after them | -0.49 to -0.50 LSB (limit 0.45 to 0.55) | Reference and ramp rows above |
| cal_latch_margin | the cal latch clocked on the wrong edge of CLK | -0.61 and -0.57 ns over two seeds (limit 40 ns) | Reference and ramp rows above |

### The drawn core

| Check or row | Slip | Figure on the slip | Run |
|---|---|---|---|
| core_read_pm | the hold dummy left out of the layout and the schematic, as for read_pm | not run on the core alone; read_pm 5.6 to 18.4 deg | |
| lvs | the input pair's gates crossed in the layout script (fault_layout) | netgen reports XP1 and XP2 wired differently | fault_layout in CI |

## Model

`model/sahel_channel.va` is the Verilog-A model of the analog blocks around the logic. `make build` compiles it with OpenVAF into `build/model/sahel_channel.osdi`, which signoff loads in every ngspice run through `osdi` under `[spice]`. It holds two modules. `sahel_peak_model` stands for pd_core with pk_comp and `sahel_ramp_model` for iref_sc with tac and its cal comparator. Both are wired as the peak deck and `circuits/sahel_channel.spice` wire the blocks they replace, so chan_ctrl on transistors and the logic through d_cosim drive them unchanged.

| Module | Ports |
|---|---|
| sahel_peak_model | in vth rst samp arm wr hold rd pdout pk vdd vss |
| sahel_ramp_model | trim0 trim1 trim2 trim3 trim4 half run rst vref tacout cmp vdd vss |

An instance takes its parameters from a `.model` card, for example:

```
Npd in vth rst samp arm wr hold rd pdout pk vdd 0 peak_tt
.model peak_tt sahel_peak_model
Nramp trim0 trim1 trim2 trim3 trim4 done run trst vref tacout cmp vdd 0 ramp_tt
.model ramp_tt sahel_ramp_model scale=1.1
```

Every control input switches smoothly at half supply, and every lag is a first-order state, because OpenVAF has no working `cross`, `timer` or `transition`.

### Peak part

The op-amp is a transconductance `oa_gm` from its inputs into OUTA, limited to ±40 uA by a tanh and loaded so that its gain is 1000. In write its inverting input is IN, in hold and read it is OUTA, so the write offset `oa_vos` cancels as it does on transistors. In arm, S_g joins OUTA to G. G carries MD, which mirrors twice M1's current, the 200 kOhm and 1.2 pF compensation to VDD and the clamp that holds the compensation node where M1 would carry 10 nA. M1's one-way conductance against its gate drive is

I = m1_i0 · softplus((Vsg − m1_vt) / m1_vs)^m1_k

and the charging path (S_h and M1's drain) passes at most path_i0 · softplus((VDD − H − path_vt) / path_vs)², joined to M1's current by a smooth minimum of order 4. While SAMP is high this current charges `c_hold`. PK is high while OUTA is above the gate drive at which M1 carries `pk_irep`, after a 2 ns lag, so FOUND comes from chan_ctrl with the transistors' latency and S_h opens when chan_ctrl opens it. In reset S_r holds H at VTH. In hold the op-amp adds the step `shift_0 + shift_1 (H − 0.5 V)` from write to read phase to its input offset, so OUTA = H + shift, and H loses `hold_leak`. In read, OUTA drives PDOUT through 1 kOhm.

### Ramp part

The ramp current is `scale (ramp_fixed + ramp_lsb code + ramp_half HALF)` while RUN is high, into a 2 pF ramp capacitor, and falls off as TACOUT nears 1.5 V. The fitted currents are those that give the measured slopes with the bench's 0.2 pF on TACOUT, so a deck with that load gets the transistors' slopes. `scale` multiplies the reference current and defaults to 1. RST clears TACOUT through 1 kOhm. CMP is a logic level, high while TACOUT is above VREF, with no clock. Note that the cal comparator on transistors decides only at the falling clock edge of a trial's hold cycle, while the model's CMP follows TACOUT at once.

### Fitting bench

The `model` bench (`python3 -m sahel.benches.model`) runs at each corner in its own folder, on the extracted core, and fits every parameter from short decks of its own:

| Deck | Circuit | Parameters |
|---|---|---|
| `model_drive.sp` | pd_core in arm with a source on H, IN swept 10 mV below to 120 mV above H at 0.3, 0.5 and 0.7 V, then H swept from 0.3 to 0.85 V under IN; AC at H | m1_*, path_*, oa_gm (start), oa_vos, c_hold |
| `model_hold.sp` | pd_core in hold with a source holding H at 0.7 V | hold_leak |
| `model_ramp.sp` | iref_sc and tac, ramps at codes 31 and 0 and at code 0 with the half-LSB cell | ramp_fixed, ramp_lsb, ramp_half |
| peak deck at 0.3 and 0.7 V | the peak deck's circuit with the pulse at 0.7 us | oa_gm, pk_irep, shift_0, shift_1 |

The last step replays each fit pulse in the model alone, with the transistors' switch controls as sources, in one run that holds 90 instances: ten scales of the op-amp's transconductance against nine replica currents. The scale is the one whose rise of H from the true peak to the opening of S_h is nearest the transistors' at both amplitudes, the replica current the one whose PK trips with the transistors' on average, and the shift takes up what is left of the error at each amplitude. The bench then runs the peak deck at 0.5 V on transistors and again with the model in place of pd_core and pk_comp, and prints the difference of the two peak errors as `model.peak_delta_mv`, with every fitted parameter.

The figures below come from `signoff sim signoff/sahel_peak.toml model --corner C`, with the core extracted from its layout and the other blocks schematic. The CPU is the sum of what `tools/ngspice_cpu.py` printed for the bench's nine decks, from one run at each corner. With other work on the machine it varied from run to run, from 97 to 116 s at tt.

| Corner | Peak error, transistors | Peak error, model | peak_delta_mv | Trip, model − transistors | ramp_lsb_pct | ngspice CPU |
|---|---|---|---|---|---|---|
| tt | +1.251 mV | +1.265 mV | +0.013 mV | −1.5 ns | 1.374 % | 97 s |
| ss_cold | −0.723 mV | +2.061 mV | +2.784 mV | −1.8 ns | 1.380 % | 101 s |
| ff_hot | +1.820 mV | +1.707 mV | −0.113 mV | −1.8 ns | 1.356 % | 100 s |

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| m1_i0, m1_vt, m1_vs, m1_k | 477 nA, 0.898 V, 63.6 mV, 1.576 | 283 nA, 1.005 V, 51.6 mV, 1.655 | 372 nA, 0.729 V, 69.5 mV, 1.723 |
| path_i0, path_vt, path_vs | 76.8 uA, 1.108 V, 0.139 V | 64.9 nA, 0.869 V, 18.1 mV | 1.44 uA, −1.0 V, 0.5 V (range edge) |
| oa_gm, oa_vos | 302 uS, −1.27 mV | 238 uS, −3.96 mV | 335 uS, −1.21 mV |
| c_hold, hold_leak | 2.23 pF, 2.10 pA | 2.48 pF, 2.10 pA | 2.00 pF, 3.04 pA |
| pk_irep | 87.5 nA | 88.7 nA | 137 nA |
| shift_0, shift_1 | +1.22 mV, 6.06 mV/V | +4.33 mV, 24.7 mV/V | +0.77 mV, 4.79 mV/V |
| ramp_fixed, ramp_lsb, ramp_half | 773 nA, 15.12 nA, 7.69 nA | 764 nA, 15.18 nA, 1.22 nA | 771 nA, 14.92 nA, 8.54 nA |

The defaults of the peak part in the model file are the fits of `signoff sim signoff/sahel_peak.toml model --corner tt --schematic` at commit e266cdb, which gives a peak error of +1.132 mV on transistors and +1.040 mV in the model (peak_delta_mv = −0.091 mV, schematic) in 56 s of ngspice CPU. The charging-path limit keeps a default that never limits, since its fit runs to the edge of its range at tt.

### Rows and the planted fault

The locked row model_agreement holds `model.peak_delta_mv` to ±1 mV at tt. Two rows of the project add to it: model_agreement_corners holds the same figure at every corner, and model_ramp_lsb holds the fitted trim LSB to at most 1.5 % of the nominal 0.5 V/us, so that the half-LSB cell centres the residual within the 0.75 % of the slope budget.

The fault fault_circuit_model (`tests/faults/replica_units.patch`) draws the replica of the ramp units in iref_sc, which sources X and so sets the unit current, with 13 units instead of 18. Every ramp unit then carries 18/13 of its current. In a patched copy of the tree, `signoff sim signoff/sahel_peak.toml model --corner tt` gives ramp_lsb_pct = 1.854 % and misses model_ramp_lsb, while peak_delta_mv stays at −0.003 mV. The patch needs no build, because the bench reads iref_sc from `circuits/`. The first version of this fault drew tac's reference diode with 51 units instead of 67, which moved nothing once the reference's follower held the gate line. As a fault reruns its row at every corner, it costs three runs of the model bench, about 6 CPU minutes.

### Design notes

**Sweep through S_r.** The first drive sweep forced H through S_r from the VTH pin. At ss_cold S_r has only 1 V of gate drive at H = 0.7 V and passed no more than 1.4 uA, so the sweep saw the switch, not M1. A source on the inner node H now holds it, and S_r stays off as in arm.

**Charging path at ss_cold.** With H held, M1's current at H = 0.7 V still stopped at 3.3 uA at ss_cold, and fell to 2 uA at 0.73 V, because S_h and M1's drain run out of headroom. A current that depends on the gate drive alone fitted the sweep with a log error of 0.47, and the fit was refused. The model now takes the smaller of M1's current and a limit that falls with H, and the drive deck sweeps H under full drive to fit the limit. At tt and ff_hot the limit lies far above the pulse currents, and its fit runs to the edge of its range there, which does not matter.

**Op-amp gain not seen in the sweep.** OUTA moves with the current in the sweep, so a fit of transconductance, offset and gain together gave negative gains at ss_cold. The gain is fixed at 1000, and what the finite gain leaves between the phases goes into the shift.

**Charge after the peak.** With the transconductance of the sweep, the model added 1.8 mV after a 0.3 V peak at ss_cold against the transistors' 2.5 mV, and 6.0 mV against 11.2 mV at 0.7 V. A capacitance from G to H, switched by SAMP, stopped the replay with a time step too small at 300 fF, when S_g closed in arm. A first-order lag on the op-amp's drive lowered the charge instead of raising it. A lower transconductance raises it, so the bench fits a scale of `oa_gm` against the charge after the peak. A larger compensation resistor lowered the charge as well. With the present core (lvt S_h, halved degeneration of M1), the model's H lags the pulse at ss_cold by about twice the transistors' lag at the peak, and makes up for it with less charge after the peak, so its error is close to linear in amplitude while the transistors' bends upwards near 0.7 V. Gate and output capacitances at the extracted core's values (150 and 100 fF instead of 60 fF) raised the difference at ss_cold from 1.25 to 1.35 mV and were not kept.

**Replica currents that never trip.** In hold OUTA follows H, so an instance of the replay with a low replica current never raises PK. The replay counts such an instance as tripping at the end of the record, and one whose PK never falls as tripping long before the peak.

**Agreement at ss_cold.** At ss_cold the transistors' peak error is −1.14 mV at 0.3 V, −0.72 mV at 0.5 V and +4.70 mV at 0.7 V on the extracted core, with 11.2 mV added after a 0.7 V peak. The model reaches either the lag at the peak or the charge after the peak of the transistors at 0.7 V, not both, so the shift fitted at 0.3 and 0.7 V leaves it 2.8 mV high at 0.5 V, and it misses the ±1 mV of model_agreement_corners there (+2.73 mV with commit 1182f64). Probes of a copy of the 0.7 V fit deck at ss_cold show two effects that the model leaves out, both from switches with little gate drive at 1.7 V and a high input. S_h limits the charging current, so D rises to 0.42 V above H before the peak and is still 0.31 V above it at the peak, and the charge stored on D drains into H as D falls over the next 30 ns. At tt, D stays within 9 mV of H at the peak. The op-amp's inverting input also sits 4.4 to 5.2 mV above IN from the peak until S_h opens, against 0.6 to 0.9 mV at tt, so the write loop goes on charging past the peak. A drain node with S_h as an EKV switch (forward minus reverse current) was tried, but it fitted the drive sweep at ss_cold only to within 50 % where S_h leaves its linear region near H = 0.7 V, which is where the charge on D is set, and it was not kept. Nor was a resistance for S_in with the pair's gate capacitance to H, fitted to the transistors' offset of the inverting input at the peak: it moved the agreement at tt to +4.1 mV.
