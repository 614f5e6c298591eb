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
     - opamp bench offset with fixed-seed mismatch samples

Of the covering benches, stab, startup, replica and pd run at their corners in
the sign-off today. The whole-modulator transients (track, wake and quiescent)
stop with a numerical failure in their first microsecond, so R1, R2, R6 and R8
are not yet covered by a measured figure. The offset row of S2 is listed as open
in signoff/pending.
