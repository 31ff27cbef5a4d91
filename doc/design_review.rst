Design review
=============

The plan of the channel was reviewed against its requirements before design work began, and a second time by reading the plan and the specification. Each row below is a case that fails the plan as first written, the fix that the design carries, and the run that shows it. Severity is fatal (the channel does not work), serious (a limit of the specification is missed) or minor.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - After a read, H returns to VTH and OUTA rises only when arm begins, so PK rises after FOUND's clear ends and sets FOUND with no pulse. A pulse tail above VTH at arm is held as a peak.
     - fatal
     - Reset uses the write configuration with G at VDD and H at VTH, so OUTA is high inside reset. Arm is entered only after PK has been high for one whole clock period.
     - ``channel`` and ``burst`` print ``found_edges`` against ``pulses``. The burst has a read request with no pulse, followed by more than 2 us with no pulse.
   * - DR2
     - A replica at 1 uA trips PK 75 ns before a 0.3 V peak and holds H 17.6 mV short.
     - serious
     - The replica of M1 in ``pk_comp`` runs at about 50 nA.
     - ``peak`` prints ``trip_ns`` and ``error_mv`` at 0.3, 0.5 and 0.7 V.
   * - DR3
     - A write loop with 45 degrees at 1 uA has 15 to 21 degrees at 0.1 uA, where every peak is captured.
     - serious
     - The compensation zero (series R and C from G to VDD) lies below the crossover at 0.1 uA.
     - ``write_pm`` prints the margin at 0.1, 1 and 10 uA.
   * - DR4
     - Reading a 0.3 V peak puts OUTA near the output floor, where lost gain turns the phase-to-phase output shift into error.
     - serious
     - Wide-swing cascode output with its floor near 0.2 V.
     - ``read_pm`` prints ``gain_db`` at OUTA = 0.3 V, and ``peak`` runs at 0.3 V.
   * - DR5
     - The controller had no reset or clock, so FOUND powered up at random, and a delay-chain reset varied by a factor of 2.6 over corners.
     - serious
     - RST_N and CAL hold the reset phase, and the reset is timed by two clock periods.
     - ``channel`` starts from a supply ramp and prints ``found_at_done``.
   * - DR6
     - Keeping the largest code below VREF leaves the slope error in (-1 LSB, 0], up to -1.95 %.
     - serious
     - A half-LSB cell is switched on after calibration, which centres the residual at +-0.75 %.
     - ``channel`` (``ramp_slope``) and ``cal`` (``ramp_slope_mismatch``, 10 seeds).
   * - DR7
     - Near the end of the search the ramp stops within one LSB of VREF, so a linear comparator gives CMP an in-between level that the logic can sample as unknown.
     - serious
     - The calibration comparator is a preamplifier and a latch clocked by CLK, and the bridge into the logic has one threshold.
     - ``cal`` and ``channel``.
   * - DR8
     - Detection latency, a one-sided slope error and comparator offset add to 51 ns against the +-50 ns time limit.
     - serious
     - Centred search, a latency target of 20 ns at 0.3 V and 5 ns for start and stop skew.
     - ``channel_time`` and ``burst_time``.
   * - DR9
     - In arm, H floats up on M1's drain leakage until no pulse is found.
     - serious
     - A keeper of at most 100 pA holds H at VTH in arm and is off in hold and read.
     - ``arm_leak`` holds H near VTH in arm at ff_hot and row ``arm_drift`` holds the drift that the net current gives (between -50 and 0 mV/ms), and ``droop`` prints ``arm_offset_mv``.
   * - DR10
     - A peak deck that times the hold itself leaves out the charge that M1 adds until FOUND.
     - serious
     - The peak and droop decks hold pd_core with pk_comp, chan_ctrl and bias_gen and time only RREQ.
     - ``peak`` and ``droop`` decks.
   * - DR11
     - Five trials of 20 cycles take exactly 100 cycles, so a reset synchronizer breaks the limit.
     - minor
     - 18-cycle trials, at most 95 cycles with the synchronizer.
     - ``channel`` prints ``cal_cycles``.
   * - DR12
     - Trim units near 15 nA have about 4 % sigma, and the channel rows carry no mismatch.
     - serious
     - Trim units sized for 0.3 LSB 3-sigma DNL, and a fixed-seed mismatch row on the calibration path.
     - ``cal`` over 10 seeds.
   * - R1
     - In hold the op-amp buffer drives only about 0.25 pF, because S_g removes the write compensation and S_out the 2 pF load, so a buffer compensated by its load can ring.
     - serious
     - A dummy 2 pF MIM capacitor is switched onto OUTA in hold while S_out is open, so the buffer sees the same load in hold and read.
     - ``read_pm`` prints the worse margin of hold and read (``pm_hold_deg``, ``pm_read_deg``).
   * - R2
     - PK is asynchronous to CLK. A synchronized arm decision made on a stale PK lets the channel arm while a pulse is already rising, and hold its tail.
     - serious
     - Live PK low clears the one-period count asynchronously and blocks the move to arm. FOUND is held clear until S_g has closed.
     - ``chan_ctrl`` structure, checked once, outside the project's benches, at tt, ss_cold and ff_hot, with PK lows 20 ns before and across the arm decision, and ``rearm``, which sweeps the pulse's arrival across re-arming (rows ``rearm_false`` and ``rearm_error``).
   * - R3
     - A read request before the peak runs the hold sequence on a rising input and gives a FOUND with a short amplitude.
     - serious
     - A read request is accepted only in hold. A request made before FOUND is ignored, including its falling edge.
     - ``chan_ctrl`` structure, checked once, outside the project's benches, at the three corners, where a request before FOUND was ignored on both edges, and ``early_read`` (rows ``early_read_false`` and ``early_read_lost``).
   * - R4
     - Calibration that starts before the bias and reference settle keeps a wrong MSB and reports done with the slope 10 % high.
     - serious
     - Reset must be released no earlier than a minimum time after the supply is valid with the clock running, 3 us since the reference drives the ramp's gate line through a follower (see the README).
     - ``channel`` and ``burst`` release reset at exactly that minimum, ``cal`` starts from a 100 ns supply ramp and releases it 3 us later, all with the slope rows after calibration, and row ``startup_ramps`` holds every bias output and the ramp current within its band of the designed value from 3 us after a 100 ns and a 1 ms supply ramp.
   * - R5
     - The whole test took about 330 CPU minutes (channel 45 minutes a run, burst 68), more than CI allows on two cores, and the extracted core adds to every run. The kit-cell controller was 560 of the 900 transistors, and each clock edge cost about 40 time points.
     - serious
     - The clocked control is ``sahel_ctrl`` in the logic, chan_ctrl keeps only FOUND, READ and the switch order in about 100 transistors, the calibration latch is clocked only in the comparison cycle of a trial, the reference's phase generator has four cells, and the burst's pulses follow the re-arming by 0.8 to 1.1 us. Each change was measured on the channel deck first. The reference was rebuilt so that reset ends 3 us after the supply instead of 10 us. The clean-clone run of 94a3c08 used 151.2 CPU minutes, 1.2 over the budget, with unchanged benches running 15 to 30 % slower than in earlier runs. The start-up bench has since dropped from 7.2 to 3.7 minutes with its planted fault, and the clean-clone run of c0504d6 used 70.0 CPU minutes, with the same benches about twice as fast as in the run of 94a3c08.
     - ``doc/cpu_time.md``, with the profile of the channel deck and the CPU of every run of a clean-clone ``make test``.
   * - R6
     - The peak error rose by about 7 mV from 0.3 to 0.7 V at every corner and missed at 0.7 V at both extremes.
     - serious
     - The error was broken down by source, and the write loop, its largest term, was made faster (twice the op-amp current, a smaller M1, a replica at 100 nA). On the extracted core S_h dropped up to 0.42 V at ss_cold and 0.7 V, and the charge left on D reached H after the peak. S_h is now an lvt device beside the gate switches, and M1's degeneration is halved, which leaves G more room at ss_cold. The error on the extracted core is -1.48 to +2.68 mV.
     - ``peak`` at every corner and amplitude, and the error table in ``doc/peak_error.md``.
   * - R7
     - The write loop had 45.7 degrees at ff_hot, so the parasitics of the drawn core could break it.
     - serious
     - Design target 50 degrees at every corner, on the extracted core. The write-loop resistor is 200 kOhm instead of 250 kOhm, for 52.2 to 54.8 degrees at the CI corners and 45.9 degrees at ss with low resistors and capacitors.
     - ``write_pm`` on the extracted core at 0.1, 1 and 10 uA.
   * - R8
     - The time stamp read -42.7 ns at ss_cold, because FOUND came from 14 ns before to 42 ns after the peak.
     - serious
     - The time of occurrence is the rise of RREQ minus TACOUT / (0.5 V/us) minus one stated latency, measured once at tt and 0.5 V (see the README).
     - ``channel_time`` at every corner and ``burst_time``.
   * - R9
     - The start-up row read 0 us at every corner, because the bias settles during the 10 us supply ramp.
     - minor
     - The start-up bench also starts from a 100 ns ramp, and holds the reference and the ramp mirror as the bias generator's loads.
     - ``startup`` at every corner after a 10 us ramp (row ``bias_startup``) and after a 100 ns and a 1 ms ramp (row ``startup_ramps``), judged against the designed currents (R17).
   * - R10
     - An ignored early read request could clear an unread event, and a request shorter than a clock period was never seen.
     - serious
     - The read ends only when ``sahel_ctrl`` sees READ high and RREQ low at two clock edges, and READ holds a short request.
     - ``early_read`` (rows ``early_read_false`` and ``early_read_lost``) at every corner, and the cases early_read and short_read of ``logic_bench``, which runs the logic against the model.
   * - R11
     - The 50 ns time limit cannot hold over the whole TACOUT range, because the slope error grows with the read delay.
     - minor
     - The rows hold reads within 1 us of the peak, and the README gives the time error against the read delay up to 2.4 us.
     - ``channel_time`` at 1 us, ``burst_time`` at 0.4 to 1.0 us.
   * - R12
     - PK lags the input in reset, so an arming edge soon after a pulse crosses VTH arms the channel on a rising pulse with H at VTH.
     - minor
     - The re-arming bench sweeps the test pulse across the end of the read, the reset count and the arming edge. It gave no false event, but showed that a pulse arriving soon after re-arming was held 9 mV low because the compensation node had risen during hold and read; its clamp now stays on in every phase. At ss_cold and 0.7 V every event was held 4.5 to 4.9 mV high on the extracted core, from the drop across S_h (R6), and is now within the specification's 4 mV.
     - ``rearm`` (rows ``rearm_false`` and ``rearm_error``) at 0.3 and 0.7 V at every corner.
   * - R13
     - The logic runs in d_cosim and draws nothing in ngspice, so the supply current leaves out its 10 MHz current.
     - minor
     - The datasheet adds the logic's current at 10 MHz from the power report of the OpenROAD flow, labelled as an estimate.
     - ``flow`` prints ``power_uw``, and the datasheet gives it as a separate estimated line.
   * - R16
     - The stability bench stepped the trim code, whose units hang behind cascodes outside the reference loop, so ``iref_stability`` read 0.1 to 0.5 % whatever the loop's margin. With the OTA load XRG at 1.7 MOhm the reference current rang on start-up at ss_cold, and the row read 0.17 %.
     - serious
     - The bench steps the loop's own load: the clock goes from 10 to 10.5 MHz, so the switched capacitors draw 5 % more, through the real switches. A step of VREF was not taken, because it reaches the gate line through the OTA at once and first moves the current by about 50 times its final change. Overshoot and settling are judged on clock-period averages of the ramp current.
     - ``iref_step`` at every corner (rows ``iref_stability`` and ``iref_settle``). The 1.7 MOhm loop reads 24.8 % at tt and 39.7 % at ss_cold (design notes, reference and ramp rows).
   * - R17
     - The start-up bench judged each current against the last 2 us of its own record. With the start-up's turn-off device XMNK left out, the bias outputs settled at 29.4 and 19.8 uA instead of about 2 and 1 uA, and ``bias_startup`` read 0 us, met.
     - serious
     - Every bias output and the reference's ramp current is judged on clock-period averages against its designed value at the run's corner (±30 % for the bias, ±20 % for the ramp current), and the settling counts from VDD valid, after a 10 us, a 100 ns and a 1 ms supply ramp.
     - ``startup`` at every corner (rows ``bias_startup`` and ``startup_ramps``), and the planted fault ``fault_startup``, which reads 6.0 us at every corner.
   * - R25
     - Slips planted one at a time passed every row: the hold guard S_gd left open, a stated latency 20 ns off, the clear of PK made synchronous, two units of one trim bit wired to another, the half-LSB cell inverted, and the cal latch clocked on the wrong edge.
     - serious
     - A row of the project for each: ``hold_guard`` (D - H in hold), ``arm_drift`` (net current into H in arm), ``latency_error``, ``rearm_arming`` and ``rearm_kept``, ``trim_weight`` and ``trim_msb_dnl``, ``half_lsb_step``, and ``cal_latch_margin``.
     - each row shown failing once on its slip, and a slip named for every other row (design notes, rows and the slips that fail them).
   * - R26
     - The datasheet allowed PDOUT loads below 2 pF and did not say that the trim holds only near its calibration temperature.
     - minor
     - Load given as exactly 2 pF, and recalibration by RST_N after a temperature change.
     - none (datasheet)
   * - A4
     - A switched-capacitor reference has no DC operating point, so a start-up or stability check against ``.op`` or ``.ac`` judges a railed loop, and a dead reference that reads near zero can match it.
     - serious
     - Start-up is judged against the designed currents after a supply ramp, and stability on a transient load step with the real switches. No AC figure is a row.
     - ``startup`` and ``iref_step``. From its operating point the stability deck starts with X at the rail in 4 of 30 mismatch seeds at tt, which is listed as open.
