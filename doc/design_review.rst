Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the
specification and working cases by hand. Nine findings came out of that reading
(R1 to R9), and a second reading added two more (S1 and S2). Each is listed with
the case that fails, its severity, the fix that went into the design, and the
bench or test that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Wake at ff_hot, 1.6 V, PA load. The closed loop looks like 12 to 17 nH at
       OUT, so the ripple is 43 to 63 mV peak to peak against a band of 20 mV.
     - high
     - A feed-forward capacitor from SW into the feedback node cancels most of
       the ripple, with the upper divider capacitor reduced by the same amount.
     - wake and track at every corner; stab with the feed-forward in place
   * - R2
     - Quiescent at tt with no load. A two-state latch cycles the inductor
       through zero and the op-amp carries a 50 mA triangle, 35 to 45 mW.
     - high
     - A zero-current detector turns the NMOS switch off at zero current, so the
       buck parks with both switches off.
     - quiescent at tt
   * - R3
     - Power-down at ff_hot, 3.6 V. The threshold resistors draw 17 to 22 uA a
       pin against 2 uA.
     - high
     - A series switch opens each threshold pin in power-down. The benches feed
       the resistors from the VDD source.
     - pd at ff_hot
   * - R4
     - Replica at +15 mA. A PMOS replica alone also copies the NMOS idle
       current and reads 15% high.
     - high
     - The PMOS and NMOS replica drains are joined, so the node carries the net
       output current over 100.
     - replica at every corner, 20 mismatch samples
   * - R5
     - Replica at ff, OUT 0.5 V, sinking. The replica drain sits about 2 V away
       from the output drain and reads 16 to 33% high through DIBL.
     - high
     - A current conveyor in the comparator holds ISENSE at the voltage of OUT.
     - replica at 0.5, 1.6 and 2.5 V
   * - R6
     - Stab at ss, 3.0 V, OUT 2.5 V, +60 mA. A 2 mm output PMOS leaves
       saturation and the loop falls to 31 to 53 MHz.
     - high
     - Output PMOS about 5 mm and NMOS about 1.3 mm, power PMOS about 7 mm.
     - stab at nine points and every corner; track at ss_hot and ss_cold
   * - R7
     - Startup at ss_cold on a 100 us ramp. Measured from the start of the ramp
       a good bias reads 63 us, and from its end a stuck one reads zero.
     - medium
     - The ramp case counts from VDD reaching 95%, and a bias that never settles
       reports the length of the run.
     - startup at every corner
   * - R8
     - Track budget. A single-pole loop gives 33 mV RMS at 80 MHz and 44 mV at
       60 MHz, not 26 mV, and the ripple adds 15 to 27 mV.
     - medium
     - The budget was restated at about 37 mV with feed-forward, and the loop
       design floor is 80 MHz at ss_hot.
     - track at every corner; stab
   * - R9
     - Power-down leakage counted PMOS devices only. NMOS drains held at VDD add
       about 0.15 uA at ff_hot.
     - low
     - Leakage recounted at about 1.2 uA against 2 uA.
     - pd at ff_hot
   * - S1
     - EN falls and the radio stops CLK with it. A clocked sequencer never
       clears the op-amp and bias enables, about 5 mA flows for the whole gap,
       and at power-up the flops hold random values.
     - high
     - EN low clears every sequencer flop asynchronously, and the falling
       enables are ordered by an OR chain (buck, then op-amp, then bias). The
       synchroniser acts on release only.
     - pd, run with CLK stopped
   * - S2
     - Wake at 3.6 V with ripple at its 25 mV budget. The budget left 5.1 mV for
       offset, which is one sigma of the planned 1.5 mV at ENV, so about 9% of
       parts would miss the 20 mV band.
     - high
     - The op-amp offset is budgeted at three sigma, at most 0.8 mV one sigma at
       ENV.
     - opamp_offset over 20 fixed-seed mismatch samples at tt (offset bench)

The first whole-modulator runs were then read as waveforms, which gave seven
more findings (T1 to T7), and a reading of the amended plan gave five (U1 to
U5). They are listed the same way below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Power-up at tt with EN low, VDD ramped in 20 ns and VDDL 20 ns later.
       The level shifters follow VDD up while VDDL is absent, the comparator
       latches and the PMOS switch is on for about 10 ns, so SW rings to 4 V
       and OUT rises to 2.2 V.
     - high
     - A VDDL-valid detector on the 3.3 V side holds every enable low while
       VDDL is absent or falling.
     - pd at every corner (OUT's peak under 100 mV); logic at every corner
       (VDDL dropped with EN high)
   * - T2
     - Track at tt with the sequencer as 350 standard-cell transistors. The
       run stops at the first buck edge, and the transient cannot finish in
       CI at any corner.
     - high
     - The whole-modulator decks run the synthesised netlist event-driven
       (d_cosim with Icarus) and integrate with gear at reltol 1e-4. The
       envelope period is 2 us, so the track run is 3.5 us.
     - track, wake and quiescent at every corner where their rows run, with
       their CPU times in the design notes
   * - T3
     - Track at tt while the buck switches. PVDD rings about 150 mV and VDD
       about 40 mV at a few hundred MHz after each edge, and two thirds of the
       time points fall there.
     - medium
     - The PVDD loop is damped and the switch edges are cleaned up, before any
       simulator setting is relaxed.
     - track at tt, which prints PVDD's bounce
   * - T4
     - Wake at tt. The op-amp begins to lift OUT about 180 ns after its
       enable and the buck follows 200 ns after it, so at ss_cold the
       comparator can latch on a replica current that means nothing yet.
     - medium
     - The margin between the op-amp's release and the buck's is kept for the
       slow corner.
     - wake at every corner, which prints the buck's release against OUT
   * - T5
     - Stab at ss_cold. The operating point is reached only by the transient
       fallback, so the loop gain may be read at another point.
     - medium
     - Each stab and replica point prints OUT's DC error and the op-amp's DC
       current, and a point that misses by more than 10 mV or 2 mA fails the
       bench.
     - stab and replica at every corner
   * - T6
     - Track at tt. The error is 65.5 mV against 60 mV, mostly a 3.6 ns lag,
       so the closed loop acts like a 44 MHz first-order lag.
     - high
     - The loop's unity-gain frequency is raised toward its 80 MHz floor at
       ss_hot, with the phase margin kept at +-60 mA. The error keeps its
       definition, and the bench prints the fitted lag and the residual beside
       it.
     - track at every corner; stab
   * - T7
     - Track at every corner: SW falls below PVSS in each dead time.
       Power-down after a wake: the current exceeds 2 uA for microseconds.
     - low
     - Datasheet and README state both.
     - No bench reads SW's low swing or the current after a wake
   * - U1
     - A threshold mirror drawn at twice its ratio. The model moves with the
       transistors, so no binding row fails, and the op-amp current reaches
       only 33% against 35%.
     - high
     - A row of our own on the model-only bench holds the model's op-amp
       current share under 35% at every corner, and the planted fault is a
       slip of three times or more.
     - modelrun at every corner, and the threshold-ratio fault
   * - U2
     - Wake at ff_hot, 3.6 V. With the offset at three sigma of the old 1.5 mV
       budget the sum of ripple, gain error and offset is 23.9 mV against a
       20 mV band.
     - medium
     - Offset budget 0.8 mV one sigma at ENV, ripple under 23 mV peak to
       peak at 3.6 V, so the feed-forward must cancel at least 64%.
     - opamp_offset over 20 samples at tt; make wake-mismatch over 10 seeds
       at tt
   * - U3
     - The power-up protection and the logic on transistors are judged by no
       row, and a bench that no row uses is not run.
     - high
     - Rows of our own hold OUT's peak in power-down under 100 mV and the
       logic bench's error count at zero, at every corner.
     - pd and logic at every corner
   * - U4
     - CI at the plan's budgets takes 35 to 45 minutes on 8 cores.
     - medium
     - The model bench's transistor run stops at 2.5 us and wake runs 1.6 us.
       CI's time is stated as it is.
     - the CPU times in the design notes
   * - U5
     - The replica ratio is never simulated at the corners, because its row's
       20 samples run at tt only.
     - low
     - A row of our own holds the ratio error under 15% at every corner,
       without samples.
     - replica at every corner

Runs at the corners
-------------------

Each finding is covered by a run that is named below, with what that run gave.
"Sign-off" is ``make test`` on a clean clone at commit afefdc8 (``signoff run`` on
signoff/etsm.toml and signoff/opamp.toml, five corners, the op-amp extracted and
the other blocks schematic). "Crossed" is ``make crossed`` at commit 2e05d6d
(schematic, eight crossed corners), and "wake over mismatch" is ``make
wake-mismatch`` at commit afefdc8 (extracted op-amp, tt, 10 seeds).

.. list-table::
   :header-rows: 1
   :widths: 6 30 64

   * - ID
     - Run
     - Result
   * - R1
     - sign-off: wake, track, stab
     - Open. The wake row is met at tt and ss_cold and missed at ss_hot,
       ff_cold and ff_hot, where OUT's ripple leaves the 20 mV band. The
       tracking error is 30.8 to 42.3 mV.
   * - R2
     - sign-off: quiescent at tt
     - Closed. 28.0 mW against 30 mW.
   * - R3
     - sign-off: pd at ff_hot
     - Closed. 0.56 uA against 2 uA.
   * - R4
     - sign-off: replica, 20 samples at tt and every corner without samples
     - Closed. 8.0% worst of 20 samples, 0.65 to 1.00% at the corners.
   * - R5
     - sign-off: replica at 0.5, 1.6 and 2.5 V; crossed: replica
     - Closed. At most 1.00% at the corners and 0.93% at the crossings.
   * - R6
     - sign-off: stab and track at every corner; op-amp alone: stab
     - Open. The phase margin holds (51.5 deg worst), the UGB misses at
       ss_cold and ss_hot (48.7 and 47.8 MHz).
   * - R7
     - sign-off: startup at every corner; crossed: startup
     - Closed. 34.8 to 47.7 ns, and at most 46.4 ns at the crossings.
   * - R8
     - sign-off: track at every corner
     - Closed. 42.3 mV worst against 60 mV.
   * - R9
     - sign-off: pd at ff_hot
     - Closed, as R3.
   * - S1
     - sign-off: pd with CLK stopped; logic at every corner
     - Closed. Zero logic errors at every corner and every crossing.
   * - S2
     - sign-off: opamp_offset over 20 samples at tt
     - Closed. 0.72 mV one sigma against 0.8 mV.
   * - T1
     - sign-off: pd and logic at every corner; crossed: lvlshift
     - Closed. OUT's peak in power-down 57.7 to 72.9 mV against 100 mV.
   * - T2
     - sign-off: track, wake, quiescent at every corner where their rows run
     - Closed. Every run finished, and the whole sign-off took 31 minutes.
   * - T3
     - sign-off: track at tt
     - Closed. The run finished within its time at every corner.
   * - T4
     - sign-off: wake's printout
     - Closed. OUT reaches its target 73 to 126 ns before the buck's release.
   * - T5
     - sign-off: stab and replica operating-point checks
     - Closed. No point missed its operating point.
   * - T6
     - sign-off: track and stab
     - Closed for the tracking error (42.3 mV worst). The UGB stays open, as R6.
   * - U1
     - sign-off: model_opamp_current at every corner; fault threshold_ratio
     - Closed. The model's op-amp current share is 17.5 to 24.8% at the
       corners. With the threshold mirror at three times its ratio it reads
       39.3 to 42.4% at every corner, so the fault is caught.
   * - U2
     - sign-off: opamp_offset; wake over mismatch
     - Open. The offset is met, but 2 of the 10 seeds leave the band on the
       switching spikes, and the ripple is 26 to 40 mV peak to peak at tt
       against 23 mV.
   * - U3
     - sign-off: pd_out_peak and logic_errors at every corner
     - Closed.
   * - U4
     - sign-off
     - Open. With the model and sequencer benches the whole .ci/run took
       51 minutes on 8 cores (315 CPU minutes) at commit aa2e5fb, against the
       30 minutes aimed at. The spec check alone took 41 minutes.
   * - U5
     - sign-off: replica_corners at every corner
     - Closed. 1.00% worst.
