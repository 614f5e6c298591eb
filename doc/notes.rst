Design notes
============

Failures met while the first circuits were brought up, each with its cause and
its fix. Figures come from schematic runs at the corner named.

Buck switch chain
-----------------

- The dead time came out at 0.49 ns at ff_cold, under the 0.5 ns floor. The
  sense inverters tripped at mid-rail while the gates moved fast, so most of the
  detection time was spent before a gate reached its off threshold. We skewed
  the sense inverters to trip near the switch threshold and weakened their slow
  side, and ff_cold now gives 0.71 ns.
- A smaller last driver stage shortened the dead time, because slower gate edges
  delay the 20% and 80% crossings more than the sense point. The dead time is
  therefore set in the sense inverters alone, and the driver is sized for the
  edge only (last stage 900/360 um for a 0.96 ns edge at ss_hot).
- The plan's power switches (7 mm PMOS, 2.5 mm NMOS) give about 1.05 and
  0.78 ohm at ss_hot and 3.0 V, against 0.8 and 0.5 ohm. They are 10 mm and
  4.5 mm now, at the price of about 19 pF and 10 pF of gate charge.
- The buck bench stopped with 'timestep too small' at ss_hot with a 50 ps step
  limit. A 10 ps limit over a shorter run, with the inductor pre-charged near its
  working current, finishes.
- The first start-up fault left the injector drain on an unused net, which
  floated and stopped the disable edge at ss_cold and ss_hot. The planted fault
  now ties the drain to vss.

Op-amp
------

- The first cut had a 12 MHz loop bandwidth. The PMOS cascode bias was too low,
  so the cascode and the mirror sat in triode. The cascode-bias diode was resized,
  the mirror made wider and shorter, and the tail raised to 2.2 mA.
- The phase margin fell to 20 to 35 degrees at 60 mA either way, where the output
  stage's transconductance nearly doubles. A 12 pF capacitor ties the two output
  gates together, and each Miller capacitor has a series resistor.
- Narrowing the class-AB bias stacks raised the idle current instead of lowering
  it, because the idle follows ib times W(out) / W(stack). They were widened again.
- The divider was first compensated without the input pair's capacitance, which
  pulled the high-frequency feedback factor to 0.47. The upper-arm capacitor was
  then given the pair's 2.6 pF of gate capacitance, less the feed-forward
  capacitor, which overcorrected it (see the whole-modulator figures below).
- The offset was 2.6 mV one sigma. The kit's mismatch model draws a length error
  for each instance whatever its width, so the pair now uses L = 0.6 um and four
  instances a side (the common-centroid quadrants). A scratch run of 20 fixed-seed
  samples gave 0.67 mV.
- In the whole modulator the op-amp stayed dead for more than a microsecond after
  enable. Its 10 uA reference drove the gates of the 2.2 mm tail and the 2.6 mm
  folding sinks directly, some 30 pF, so the bias nodes took microseconds to
  charge, the comparator latched the PMOS phase meanwhile and the buck drove OUT
  to 2.8 V. The reference is now raised to 200 uA in two diode branches before it
  reaches those gates, and OUT settles about 300 ns after enable.
- The feed-forward capacitor cancels 38 to 62% of the ripple peak to peak, against
  60%. What remains is a triangle from the resistive part of the closed-loop
  output impedance, which a capacitor cannot cancel. A series R-C was tried and
  was worse.

Comparator and zero-current detector
------------------------------------

- The thresholds moved by 20% with OUT, because the current copies and the
  conveyor outputs sat at different drain voltages. Cascoding both from a shared
  bias brought the spread to about 3%.
- The sense nodes slewed from rail to threshold and the delay was 3.6 ns.
  Follower clamps hold each sense node near its inverter threshold, which gives
  2.5 ns. The first clamps drew 300 uA through the detector inverters, which idle
  at their threshold, so those inverters are now weak long-channel devices.
- The detector took 30 ns to recover from the -0.7 V step of the dead time. A
  switch driven by the NMOS gate now isolates its input, and a small sink parks
  it on the negative side while the NMOS is off. Parked on the other side it had
  tripped falsely just after blanking.
- Cross-coupled gain-boost loads in the detector latched after parking and
  recovered slowly. Its stages now use plain diode loads.
- A detector delay of 8 ns made it trip up to 20 mA late at 2.5 mA/ns. Smaller
  loads, a push-pull output stage and a built-in 3 mV early trip bring it within
  5 mA at tt. The remaining spread is the delay times the slope range, and the
  trip misses 5 mA at ss_cold, ss_hot and ff_hot at the slope extremes.

Level shifter
-------------

- In the whole modulator en_bias stopped at 0.5 V and nothing woke. The clamp
  that holds the latch low without VDDL connected the input to the latch node
  through an NMOS with a 3.3 V gate, and that clamp outdrew the 1.2 V standard
  cell driving the input. The clamp is now a weak long device (0.3/8 um), which
  still holds the latch against leakage. The block bench had missed it because
  it drove the input from a stiff source.
- With VDDL removed while the input is high, the latch keeps its output high.
  The level shifter only guarantees a low output when VDDL is absent at power-up
  or when the input fell first.

Whole-modulator simulation
--------------------------

- The first whole-modulator run took 20 ps steps throughout and 10 minutes for
  300 ns. The package inductance rang against the on-chip capacitance with a Q
  near 80, and the clocked sequencer added about 150 time points at each clock
  edge. We added damped decoupling (101 pF with 2.5 ohm in series) on VDD and
  PVDD, relaxed reltol to 1e-3, and stopped the sequencer's clock at one gate
  once the buck is released.
- The DC operating point of the whole modulator failed to converge in power-down,
  where many nodes of the disabled blocks float. The whole-modulator decks now
  start from the zero state and ramp the supplies up, as the board does at
  power-on.
- From the zero state the whole-modulator transient still stops with 'timestep
  too small' (a step of 1.25e-21 s) within the first microsecond. It stops at a
  rising clock edge about 0.15 ns into the edge, or at the first buck edges after
  en_buck. The sequencer alone on a 1 ohm VDDL reproduces the clock-edge case in
  30 s. There it converges with reltol 1e-4 (gear or trapezoidal) or with vntol
  1e-5, and fails with the default tolerances, with gear at reltol 1e-3, with a
  1 Gohm shunt on every node, with gmin 1e-9 and with itl4 50. In the whole
  modulator none of these settings passed both the clock edges and the first
  buck edges, except backward Euler (gear, maxord 1), which ran 0.8 us of the
  track deck without a failure but at about 30 ns a minute. The clock-edge
  failures went with the event-driven sequencer below.
- The whole-modulator transient runs at about 100 ns a minute while the
  sequencer counts and about 250 ns a minute after its clock is gated, so a full
  track run would take some 25 minutes against the 6 minutes planned. The
  sequencer's 350 standard-cell transistors are about two thirds of the devices
  and their clock edges most of the time points. Without the sequencer the same
  deck runs 500 ns in 30 s.
- One exploratory run of the track deck at tt, cut to 2.2 us, ran through with
  trapezoidal integration, reltol 1e-4 and vntol 1e-5 in 31 CPU minutes
  (schematic, outside the sign-off). Before the envelope starts, OUT held its
  1.35 V target within 10.8 mV RMS and had entered the 20 mV band 530 ns after
  EN. Over the first 0.6 us of the envelope the error was 78 mV RMS (102 mV in
  the first 0.3 us, 43 mV in the next), the op-amp carried 25% of the load RMS
  current, the efficiency was 62% and the buck switched at about 12 MHz. These
  windows are not the bench's 2 to 6 us period, so they judge no row. The same
  settings stopped the wake deck at 0.74 us and the quiescent deck at 0.29 us.

Event-driven sequencer
----------------------

- The whole-modulator decks now run the synthesised sequencer in Icarus through
  d_cosim, and each enable leaves through a kit buffer cell on transistors. The
  first runs gave X on all three enables one clock edge after EN rose. The input
  bridge passed an unknown level while CLK was between its two thresholds, and
  the flops took it. One threshold at half VDDL cured it.
- Icarus rejects the kit's cell Verilog, whose timing blocks use 'ifnone' edge
  paths. The build writes a copy without the timing blocks, where each cell
  reads its own inputs in place of the delayed copies that the timing checks
  drove.
- ngspice cuts trtol to 1 wherever XSPICE devices stand. The track deck at tt
  took 8.2 CPU minutes that way and 5.0 with xtrtol 7, and the figures agreed to
  0.01 mV. At 7 the wake deck stopped at ss_cold 950 ns into the run, in a quiet
  part of a PMOS phase, and an earlier track deck stopped at 205 ns. xtrtol 4
  ran every whole-modulator deck through at every corner, at about 17% more time
  points than 7.

Power-up and VDDL
-----------------

- With VDD ramped in 20 ns and VDDL 20 ns later, the level shifters' outputs
  followed VDD while VDDL was absent, the comparator latched and the PMOS switch
  turned on with EN low. A VDDL-valid detector now holds all three shifters off
  (out low, outb high) and resets their latches while VDDL is absent, rising or
  falling. A falling VDDL can only turn devices off, so the detector needs a
  standing pull-up against its sense device. That weak PMOS chain draws 21 to
  63 nA over the corners with VDDL present, against none in the plan.
- The first detector saw VDDL fall only after 2.6 us at tt. A 55 fF capacitor on
  its sense node was far too much for the tens of nA that charge it. The
  capacitor now sits on the valid output, and the first inverter is skewed low.
- On a 5 ns VDD ramp the valid output reached 1.5 V with VDDL absent, because a
  balanced first inverter pulled it up while the sense node lagged VDD. A weak
  pull-up and the capacitor hold it under 0.35 V.
- With the enables held off, OUT still rose to 2.9 V at tt in the pd bench,
  about 30 ns into the ramp. The op-amp's output PMOS gate lagged VDD by a volt,
  because its 4 um power-down pull-up could not charge the 25 pF class-AB
  capacitor and the gate in 20 ns. A ten times wider pull-up still left 170 mV,
  because the enable itself floats up to 0.7 V while VDD is under 1.3 V and the
  shifter's logic cannot act. A 1 mm pull-up made it worse (440 mV), since its
  own gate coupled the floating enable into the output gate. The gate is now
  also held by a 400 um PMOS driven through a 20 kohm, 1 pF filter from the
  enable, which stays near 0 V through the ramp. OUT's peak is 56 to 71 mV
  (tt, ss_cold, ff_hot).
- The logic bench stopped with 'timestep too small' 0.15 ns into input edges
  under gear, with VDDL fed through 1 ohm and with or without 20 pF on it. It runs
  with trapezoidal integration and VDDL straight from its source.

Whole-modulator figures at tt
-----------------------------

- The divider was compensated for 2.6 pF at the input pair, but in closed loop
  the tail follows the input and the pair presents about 0.9 pF. The feedback
  factor rose to 0.55 above 10 MHz, which lifted the stab bench's loop gain by
  about 10% and cost 2.4 ns of lag from ENV to OUT. With the upper capacitor
  corrected the tracking error at tt fell from 60.2 to 42.0 mV and the fitted
  lag from 3.57 to 2.42 ns, while the stab bench's worst UGB fell from 65.6 to
  55.6 MHz.
- The buck bench stopped at ss_cold and ss_hot once its 10 ps step limit was
  removed. SW fell at about 20 V/ns into the NMOS switch's reverse conduction,
  which lags by about 0.25 ns in this model, and undershot to -1.9 V. A 10.8 pF
  capacitor from PVDD to SW and a slower gate-driven SW fall cured it.
- The 112 pF in the power stage rang undamped against the package. A 6 ohm
  series resistor, with the damped decoupling cell beside it, brings the loop to
  about 1.8 ohm, and the supply settles within 1.4 to 2.2 ns of an edge instead
  of 6 ns. Damping the decoupling cell instead raised VDD's ripple from 15 to
  24 mV. The buck chain now takes about 1.4 times fewer time points a cycle.
- The wake row failed at every corner. At tt OUT's ripple ran from 1.578 to
  1.615 V, 37 mV peak to peak, so it left the 20 mV band on every cycle, and
  the op-amp began to lift OUT only about 200 ns after its enable (290 ns at
  ss_cold), together with the buck's release. Its reference branches, tail and
  folding sinks were switched by the enable and had to charge their large gates
  first. They now run as soon as the bias cell delivers its current, 200 ns
  before the op-amp's enable, so only the output stage wakes. This costs about
  3 mA for those 200 ns and nothing in power-down. The op-amp now holds OUT at
  its target 75 to 111 ns before the buck is released at every corner, and the
  wake row is met at tt (510 ns).
- A second feed-forward branch (240 kohm and 2 pF from SW into fb, with a twin
  to ground) cancels the triangle part of the ripple, which the divider's
  capacitance integrates. At tt the ripple fell to about 25 mV peak to peak. The
  feed-forward cancels 64.5% at tt but only 12 to 59% at ss_hot, ff_cold and
  ff_hot, because the closed-loop inductance that it must match moves by about
  25% over the corners, so the wake row still fails there.
- A feed-forward from SW - OUT into the output NMOS gate followed the corners
  better (56 to 75%), but it also injected the inductor's envelope-band voltage
  into the loop. The lag rose to 2.76 ns and the tracking error at tt to
  47.5 mV, so it was taken out.
- Current injection into the folding nodes, from SW and OUT through rppd and
  8 pF DC blocks with XCFF removed, should scale with one over the pair's gm, as
  the closed-loop inductance does. On an op-amp bench fed by a 60 ns switched
  source the ripple at ss_hot and ff_cold was 45 and 35 mV peak to peak with
  10.4 kohm, 27 and 52 mV with 7.3 kohm, and 29 and 110 mV with 5.2 kohm. The
  resistor's corner and the output stage's move against it, so the spread stayed
  about two to one, and the branch was not kept.
- XCFF and XRFF were swept on the same bench (XCFF 7, 8.5 and 10 um, XRFF 460
  and 920 um, and the resistive branch off). The best value of XCFF differs by
  about two to one between ss_hot and ff_cold, because the closed-loop inductance
  that it must match follows the loop's UGB (45 MHz at ss_hot, 72 to 75 MHz at
  ff) and the output stage's idle transconductance. A larger XRFF and no
  resistive branch were both worse at every corner. The wake bench then gave,
  peak to peak after the buck's release (schematic):

  .. list-table::
     :header-rows: 1

     * - XCFF
       - tt
       - ss_cold
       - ss_hot
       - ff_cold
       - ff_hot
     * - 150 fF (10 um)
       - 24 mV, met
       - 33 mV
       - 42 mV
       - 53 mV
       - 41 mV
     * - 110 fF (8.5 um)
       - 30 mV, missed by 1 mV
       -
       - 54 mV
       - 21 mV, met
       - 19 mV, met
     * - 120 fF (9 um)
       - 26 mV, met
       - 42 mV
       -
       - 27 mV, met
       - 17 mV, met

  XCFF is now 120 fF. The wake row is met at tt, ff_cold and ff_hot and missed at
  both slow corners, where cancelling their ripple would take XCFF above 150 fF
  and break the fast corners. A fixed feed-forward cannot meet the plan's 64% at
  every corner, so the wake row at ss_cold and ss_hot stays open.
- The loop UGB misses 60 MHz at tt (58.7), ss_cold (46.1) and ss_hot (45.0). A
  weak-inversion beta multiplier was tried for the pair's bias. The pair runs
  in moderate inversion (gm/Id about 10.7 /V), and the UGB spread over the
  corners stayed within 3% of the present bias, mostly from temperature and the
  capacitor corner. Indirect compensation cut the spread between the idle and
  the +-60 mA points from 1.6 to 1.36 times, but left the load pole
  uncompensated at idle, at 44 to 54 deg. A cascode on the input pair put the
  pair in triode at ENV = 0.25 V. At this power the topology buys 1 to 2% of
  UGB for each degree of phase margin, and 1 mA more tail or idle would cost
  3.3 mW that the quiescent row (29.75 of 30 mW at tt) does not have.
- Halving the folding sinks' width alone made them carry less than half the
  tail, and the op-amp died. Their reference devices were halved too, so the
  sinks run at twice the density of the reference with half the drain
  capacitance on the folding nodes (3 deg of phase margin).
- Doubling the divider capacitors bought 3% of UGB but slowed the wake from 89
  to 115 ns, because the pair's gate charge dumps into fb and decays with the
  divider's time constant. It was reverted.

Offset over mismatch
--------------------

The offset bench closes the op-amp's loop at ENV 0.8 V with the PA load. The
inductor, fed from a DC source, carries the 80 mA of the load as the buck does in
operation, so the op-amp's own current is near zero. The offset is OUT/2 - ENV,
which counts the divider's mismatch, and the bench also prints the divider's part
(OUT/2 - fb) and the amplifier's part (fb - ENV). signoff gives sample N the seed N
and the kit's mismatch libraries.

- The first deck judged its operating point by the op-amp's current alone. With
  the op-amp disabled, the inductor still held OUT within 1.7 mV of 1.6 V and the
  current read -0.31 mA, so it printed an offset of -0.83 mV. The deck now steps
  ENV by 10 mV and prints no figure unless OUT moves by 2 +- 0.1 times as much.
  The same deck with EN low gives 0.0002 and no figure (hand run of sample 1).
- The row misses. Its 20 seeds give 1.04 mV one sigma, and 100 samples give
  0.81 mV, so the first 20 seeds draw on the high side.
- Without mismatch the offset is -1.08 mV at ENV, 2.2 mV low at OUT, and the
  samples centre on it. The wake band's budget carries no such term. In that run
  the folding nodes sit at 286 and 319 mV, since the cascodes XM5 and XM6 see
  their drains at 0.75 V (gn) and 2.48 V (mirror), so the sinks and the two halves
  of the pair work at unequal drain voltages.
- The scratch figure of 0.67 mV in the op-amp notes above was not reproduced.

Schematic runs at tt on 20 December 2026. The 20-sample run was made at commit
fb7c23d and again at ce6b5cd, after the 120 fF feed-forward (025fd54) was merged, and
both gave the same figures, since only capacitors changed. The other runs used the
netlists of 6f66636.

.. list-table::
   :header-rows: 1

   * - run
     - samples
     - mean
     - one sigma
     - range
   * - ``signoff sim signoff/etsm.toml offset --corner tt --samples 20`` (the row)
     - 20
     - -0.99 mV
     - 1.04 mV
     - -2.87 to 0.63 mV
   * - the same with ``--samples 100``
     - 100
     - -0.97 mV
     - 0.81 mV
     - -2.87 to 1.17 mV
   * - the row's deck on the models without mismatch, by hand
     - 1
     - -1.08 mV
     -
     -

Over the row's 20 samples the divider's part is 0.34 mV one sigma and the
amplifier's 0.93 mV. To split the amplifier's part we ran 20 seeds with the mismatch left on
in one group of devices at a time (mm_ok=0 on the others, scratch decks under
build/):

.. list-table::
   :header-rows: 1

   * - devices with mismatch
     - one sigma at ENV
   * - input pair, XM1A to XM2D
     - 0.45 mV
   * - PMOS mirror and its cascodes, XM7 to XM10
     - 0.42 mV
   * - folding sinks, XM3 and XM4
     - 0.27 mV
   * - divider, XRUP and XRDN
     - 0.26 mV
   * - NMOS cascodes, XM5 and XM6
     - 0.07 mV
   * - every other device of the op-amp, the bias cell and the comparator
     - 0.05 mV

These add to 0.73 mV in quadrature. The op-amp was then changed in three steps,
each run on the row's 20 samples at tt (``signoff sim signoff/etsm.toml offset
--corner tt --samples 20``, schematic):

- The divider resistors were made four times larger in area (20 by 200 um, same
  value). The divider's part fell from 0.34 to 0.17 mV.
- The folding nodes were raised from 0.29 to 0.42 V (XMB7 halved in width), so
  the sinks XM3 and XM4 work deep in saturation. Their drains differ by about
  30 mV, because the cascodes above them see 0.75 and 2.34 V, and near the edge
  of saturation that was enough to give the offset's systematic part. It fell
  from -0.99 to -0.44 mV at ENV, in a hand run without mismatch.
- The PMOS mirror XM7 and XM8 went from 150/0.4 to 100/0.6 um. Its share of the
  offset goes as one over its length, and the narrower device keeps about the
  same gate capacitance on the mirror node. With 150/0.8 um the row gave
  0.73 mV, but the loop's phase margin at ff_cold fell from 51.5 to 48.4 deg,
  and with 150/0.6 um to 49.6 deg.
- Longer folding sinks (4 um) starved the op-amp, because their reference
  devices stayed at 2 um. Lengthening every device on nbias would double its
  gate charge, which must settle in the 200 ns before the op-amp's enable, so it
  was not done.

The row is met at 0.756 mV one sigma (range -1.70 to 0.81 mV), and the phase
margin at ff_cold is 50.4 deg on the stab bench (schematic).

Wake over mismatch
------------------

``make wake-mismatch`` runs the wake bench at tt over 10 mismatch samples, with
seeds 1 to 10, two at a time, and tabulates each sample's wake time and OUT's span
over the last 300 ns of the run (1.3 to 1.6 us, after the buck's release). The
band budget of the plan gives the 20 mV band half of at most 23 mV of ripple at
3.6 V, 4.8 mV at OUT for three sigma of the offset (0.8 mV one sigma at ENV) and
2.4 mV for the gain error.

The run below was made on 20 December 2026 at commit ce6b5cd (with the 120 fF
feed-forward of 025fd54), schematic, in 50 minutes of wall time on the shared
machine. The run without mismatch that signoff makes first gave 371 ns, with OUT
from 18.7 mV below to 7.5 mV above 1.6 V. The span is in mV from 1.6 V, and its
middle is the mean of its two ends.

.. list-table::
   :header-rows: 1

   * - seed
     - wake
     - low
     - high
     - middle
     - ripple
     - verdict
   * - 1
     - 373 ns
     - -19.1
     - 9.1
     - -5.0
     - 28.1
     - pass
   * - 2
     - 377 ns
     - -14.7
     - 5.3
     - -4.7
     - 20.0
     - pass
   * - 3
     - 364 ns
     - -18.1
     - 9.1
     - -4.5
     - 27.2
     - pass
   * - 4
     - 1457 ns
     - -20.9
     - 7.2
     - -6.8
     - 28.1
     - fail, over 1000 ns
   * - 5
     - 372 ns
     - -17.4
     - 7.5
     - -5.0
     - 25.0
     - pass
   * - 6
     - 369 ns
     - -18.2
     - 5.1
     - -6.5
     - 23.2
     - pass
   * - 7
     - 375 ns
     - -16.5
     - 4.6
     - -5.9
     - 21.1
     - pass
   * - 8
     - 364 ns
     - -19.0
     - 12.2
     - -3.4
     - 31.1
     - pass
   * - 9
     - 379 ns
     - -13.3
     - 6.0
     - -3.7
     - 19.3
     - pass
   * - 10
     - 373 ns
     - -17.6
     - 11.0
     - -3.3
     - 28.6
     - pass

- Seed 4 fails. OUT dips 20.9 mV below 1.6 V in the last 300 ns, so its last
  exit from the band is late in the run and the wake time reads 1457 ns. The
  other nine wake within 364 to 379 ns.
- The budget does not hold at tt. The ripple is 19 to 31 mV peak to peak at 3.3 V
  against 23 mV at 3.6 V, and the middle of its span sits 3.3 to 6.8 mV below
  1.6 V (5.6 mV without mismatch). The offset row's 1.04 mV one sigma is
  2.1 mV at OUT, so three sigma takes 6.2 mV against the 4.8 mV budgeted, and the
  offset without mismatch takes another 2.2 mV that the budget does not carry.
- The samples of the wake bench and of the offset bench draw from the same seeds
  but over different netlists, so sample N of one is not the same part as
  sample N of the other.

The target was run again after the offset changes, the Miller zeros and the
conveyor change, with the extracted op-amp in the modulator (``make
wake-mismatch WAKE_JOBS=3`` on 20 December 2026 at commit afefdc8,
about 40 minutes of wall time). The run without mismatch gave 513 ns, with OUT from
15.1 mV below to 16.5 mV above 1.6 V.

.. list-table::
   :header-rows: 1

   * - seed
     - wake
     - low
     - high
     - middle
     - ripple
     - verdict
   * - 1
     - 514 ns
     - -13.1
     - 16.3
     - 1.6
     - 29.4
     - pass
   * - 2
     - 1482 ns
     - -17.9
     - 20.9
     - 1.5
     - 38.8
     - fail, over 1000 ns
   * - 3
     - 536 ns
     - -18.6
     - 14.0
     - -2.3
     - 32.6
     - pass
   * - 4
     - 513 ns
     - -13.3
     - 14.4
     - 0.6
     - 27.7
     - pass
   * - 5
     - 512 ns
     - -14.9
     - 15.9
     - 0.5
     - 30.9
     - pass
   * - 6
     - 512 ns
     - -13.7
     - 12.8
     - -0.4
     - 26.5
     - pass
   * - 7
     - 514 ns
     - -14.5
     - 19.9
     - 2.7
     - 34.4
     - pass
   * - 8
     - 513 ns
     - -11.2
     - 15.2
     - 2.0
     - 26.4
     - pass
   * - 9
     - 1469 ns
     - -19.5
     - 20.2
     - 0.4
     - 39.6
     - fail, over 1000 ns
   * - 10
     - 514 ns
     - -13.5
     - 17.4
     - 2.0
     - 30.9
     - pass

- Seeds 2 and 9 fail. OUT leaves the band by 0.9 and 0.2 mV on the spikes at
  the switch edges, so the wake time reads the length of the run. The other
  eight wake in 512 to 536 ns.
- The middle of OUT's span now sits within 2.7 mV of 1.6 V, against 3.3 to
  6.8 mV below it in the first run, because the systematic offset was halved.
- The ripple is larger on the extracted op-amp, 26 to 40 mV peak to peak
  against 19 to 31 mV. Between the edges OUT stays within about 3 mV of its
  mean, and what remains are spikes of about 5 ns at the SW edges, one up and
  one down, which read as an over-injection of the feed-forward on the extracted
  loop. XCFF was chosen on the schematic and has not been tuned again on the
  extracted netlist.

Op-amp layout
-------------

layout/opamp.tcl draws the cell opamp in Magic from the kit's device generators
(doc/opamp_layout.png). The PMOS devices stand in a row above a horizontal
routing channel, and the NMOS devices, resistors and capacitors in a row below
it. Every net has one Metal5 track in the channel. Devices are grouped in
stacks, each with a lane on its right that holds one Metal4 column per net, and
Metal3 straps carry drain, gate, source and bulk from the device to its column.
The two rows use alternate column sites, so their columns never meet. VDD, VSS
and OUT are 8 um buses with TopMetal1 and TopMetal2 over their Metal5.

- The input pair is common-centroid in two rows (1A 2A 2B 1B over 2C 1C 1D 2D).
- XMPO is four blocks of 50 fingers in two rows and XMNO two blocks of 50. The
  replica fingers sit between the halves with a dummy on either side, and the
  arrays end in dummies.
- The divider is four bars, interleaved up, down, up, down.
- XCAB is four 65 um units, because one MIM may hold at most 5625 um2 (MIM.g).

``make layout`` writes build/layout/opamp.gds, extracts it with signoff and
merges the fingers (below). ``signoff run signoff/opamp.toml`` gives zero DRC
errors, an LVS match, an area of 258,540 um2 and 8,133 fF of extracted wiring
capacitance.

Failures met on the way:

- LVS found no rppd in the layout. Magic writes rppd without EXTBlock (111/0), so
  the script adds it as a mask hint on the top cell, 0.18 um round each bar.
- The feed-forward resistor chains were open at their first bar. A via square
  centred off the 5 nm grid came out 0.195 um wide, under the via2 minimum, and
  Magic wrote no cut. Centres are now snapped before the square is drawn.
- DRC found pSD.i and pSD.j at every gate end without a contact, where the
  generator leaves too little pSD round the gate. Gates are now contacted at both
  ends, and the source and drain straps cross the fingers on Metal3.
- A 50 um finger of XMPO and a 45 um finger of the pair leave PMOS diffusion more
  than 20 um from a well tie (LU.a). XMPO is now 200 fingers of 25 um, the pair
  20 fingers of 22.5 um a unit and XMPR two fingers of 25 um, and cells/opamp.spice
  carries the same ng.
- A bulk via next to the guard-ring corner left a 0.14 um Metal1 notch (M1.b), a
  drain via at the end of the generator's via1 array lacked its Metal2 end cap
  (V2.c1), and a 1 um finger had too little Metal2 (M2.d). The bulk via now sits
  on the ring corner, drain and source vias stay within 0.4 w - 0.25 um of the
  middle of the finger, and 1 um fingers get a Metal2 pad.
- Magic's netlist holds a device for every finger, some 850. With it the wake
  bench at tt did not finish within its 20 minutes (3.5 minutes on the
  schematic), and the op-amp's stab bench took about 10 minutes a corner.
  scripts/merge_fingers.tcl merges the fingers into the schematic's instances,
  48 devices, so that each instance keeps its own mismatch draw. On the layout
  before the latest size changes, the merged and Magic's netlists gave 48.1 and
  48.2 deg worst phase margin and 87.6 and 88.9 MHz at ff_cold. The stab bench
  now takes about half a minute a corner. The wake bench at tt took about 9
  minutes with the extracted op-amp, against 3.5 minutes on the schematic, and
  gave 513 ns. The track bench at tt took 17.4 minutes (9.3 on the schematic) and
  gave 34.8 mV RMS error, 17.5% op-amp current and 65.4% efficiency, with a
  fitted lag of 2.07 ns. The offset row at tt gave 0.735 mV one sigma over its 20
  samples (0.756 mV on the schematic).

Loop on the extracted cell
~~~~~~~~~~~~~~~~~~~~~~~~~~

The stab bench of signoff/opamp.toml runs the op-amp alone with its divider and
feed-forward, the PA load and the inductor. Its bias current comes from a 10 uA
source with 10 Mohm across it, and ISENSE is held at OUT through 50 ohm. The loop
is broken and measured as in the whole-modulator stab bench, worst of nine points.
First run of ``signoff run signoff/opamp.toml``, extracted layout, with the compensation as sized on the schematic:

.. list-table::
   :header-rows: 1

   * - corner
     - UGB, extracted (MHz)
     - UGB, schematic (MHz)
     - PM, extracted (deg)
     - PM, schematic (deg)
   * - tt
     - 67.4
     - 59.3
     - 54.0
     - 59.8
   * - ss_cold
     - 66.7
     - 58.9
     - 47.7
     - 56.3
   * - ss_hot
     - 51.1
     - 45.6
     - 62.9
     - 67.2
   * - ff_cold
     - 84.1
     - 73.2
     - 46.9
     - 53.2
   * - ff_hot
     - 62.6
     - 55.0
     - 57.5
     - 60.2

The schematic figures are ``signoff sim --schematic`` runs of the same bench. The
phase margin falls by about 6 deg from the schematic at ff_cold. Magic's
netlist sets pre_layout=0 on every MOS, and the kit's model then drops its own
estimate of gate overlap and fringe charge (lov, cfrw and dlq), which the
extraction does not put back as wiring. Hand runs at ff_cold of the merged
netlist with the wiring capacitors removed gave 95.2 MHz and 47.9 deg, and with
pre_layout=1 as well 73.2 MHz and 53.1 deg, the schematic's figures. The wiring
itself costs about 1 deg.

The phase margin is lowest at +-60 mA, where the output stage's transconductance
roughly doubles and the loop crosses near 150 MHz. The Miller zero resistors were
therefore resized on the extracted netlist, with the stab bench of
signoff/opamp.toml at ff_cold and ss_cold. The sweep changed the values in the
schematic and in the extracted netlist together, and only the kept values were
then drawn:

.. list-table::
   :header-rows: 1

   * - XCCP, XCCN, XRZP, XRZN
     - ff_cold UGB, PM
     - ss_cold UGB, PM
   * - 4.0 pF, 2.0 pF, 16 um, 20 um (first cut)
     - 84.1 MHz, 46.9 deg
     - 66.7 MHz, 47.7 deg
   * - Cc 17% larger
     - 80.2 MHz, 51.6 deg
     - 63.4 MHz, 50.0 deg
   * - Cc 36% larger
     - 76.6 MHz, 55.5 deg
     - operating point failed
   * - 24 um, 30 um
     - 95.0 MHz, 29.9 deg
     - 78.7 MHz, 26.4 deg
   * - 14 um, 17.5 um
     - 81.8 MHz, 50.1 deg
     - 64.3 MHz, 54.2 deg
   * - 12 um, 15 um (kept)
     - 79.8 MHz, 51.9 deg
     - 62.2 MHz, 59.4 deg
   * - 10 um, 12.5 um
     - 78.1 MHz, 52.4 deg
     - 60.5 MHz, 61.7 deg

With 12 and 15 um, ``signoff run signoff/opamp.toml`` gives zero DRC errors, an
LVS match and, extracted:

.. list-table::
   :header-rows: 1

   * - corner
     - UGB (MHz)
     - PM (deg)
   * - tt
     - 63.8
     - 59.8
   * - ss_cold
     - 62.2
     - 59.4
   * - ss_hot
     - 48.6
     - 67.5
   * - ff_cold
     - 79.8
     - 51.9
   * - ff_hot
     - 60.5
     - 58.5

loop_pm is met at every corner. loop_ugb misses at ss_hot only, 2.5 MHz lower than
with the first zeros, and stays open with the schematic's row.

The planted layout fault (tests/faults/mirror_over_out.patch) runs the mirror net
on TopMetal1 along the output bus, which adds 153 fF from mirror to OUT. With the
first zeros it cost 2.7 to 3.0 deg at every corner. With the present ones the
fault run reads 49.4 deg at ff_cold, so loop_pm catches it there.

Crossed corners
---------------

The locked corners pair slow transistors with 3.0 V and wcs passives, and fast
transistors with 3.6 V and bcs passives. ``make crossed`` runs each block's
shortest bench at eight crossings that the specification's ranges allow, two
runs at a time, and writes build/crossed/table.txt with each bench's figures and
signoff's verdict on every row that holds them. benches/crossed.toml includes the
sign-off configuration, so the locked rows and our own rows judge the figures,
and it adds the block benches that the sign-off does not run (hyscomp, zcd, buck
and lvlshift) with the architecture's block budgets as rows. It lies outside
signoff/, so CI does not run it. The whole-modulator decks (track, wake, pd and
quiescent) are not run at the crossings. Mismatch samples are left out, so the
replica is held by replica_corners.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - VDD
     - temperature
     - passives
     - VDDL
   * - ss_cold_3v0_bcs
     - ss
     - 3.0 V
     - -20 C
     - bcs
     - 1.08 V
   * - ff_cold_3v0_bcs
     - ff
     - 3.0 V
     - -20 C
     - bcs
     - 1.32 V
   * - ff_cold_3v0_wcs
     - ff
     - 3.0 V
     - -20 C
     - wcs
     - 1.32 V
   * - ff_hot_3v0_wcs
     - ff
     - 3.0 V
     - 85 C
     - wcs
     - 1.32 V
   * - ss_cold_3v6
     - ss
     - 3.6 V
     - -20 C
     - wcs
     - 1.08 V
   * - ss_hot_3v6_bcs
     - ss
     - 3.6 V
     - 85 C
     - bcs
     - 1.08 V
   * - sf_cold_3v6
     - sf
     - 3.6 V
     - -20 C
     - typical
     - 1.08 V
   * - fs_hot_3v0
     - fs
     - 3.0 V
     - 85 C
     - typical
     - 1.32 V

VDDL sits at the far end from VDD, so the level shifters see 1.08 V against
3.6 V. ff_cold keeps bcs passives at 3.0 V as well, because the locked ff_cold
has the least phase margin. sf at 3.6 V and -20 C gives the shifters their
weakest pull-down against their strongest latch, and fs at 3.0 V and 85 C the
weakest output and power PMOS.

The recorded run is ``make crossed`` of 20 December 2026 on commit 2e05d6d
(main at 3daff0b merged), schematic with estimated wire loads. All 64 runs
finished, in 51.3 CPU minutes and 27 minutes of wall time. A figure without a
mark meets its row.

.. table::

   ========  =================  ===========  ===============  ===============  ===============  ==============  ===========  ==============  ===========  ===========
   bench     row                limit        ss_cold_3v0_bcs  ff_cold_3v0_bcs  ff_cold_3v0_wcs  ff_hot_3v0_wcs  ss_cold_3v6  ss_hot_3v6_bcs  sf_cold_3v6  fs_hot_3v0
   ========  =================  ===========  ===============  ===============  ===============  ==============  ===========  ==============  ===========  ===========
   startup   bias_startup       max 200 ns   37.8             36.5             42.2             46.4            41.2         39.6            37.7         43.8
   startup   bias_current       max 300 uA   22.4             21.7             16.3             20.3            18.1         30.5            20.8         23.6
   stab      loop_ugb           min 60 MHz   58.9 missed      62.4             47.6 missed      45.2 missed     53.1 missed  66.1            62.9         50.7 missed
   stab      loop_pm            min 50 deg   53.3             52.3             61.9             64.6            60.8         53              54.8         60.5
   replica   replica_corners    max 15 %     0.833            0.912            0.924            0.72            0.9          0.706           0.927        0.693
   hyscomp   comparator_delay   max 4 ns     2.61             2.33             2.3              2.73            2.48         2.96            2.29         2.94
   hyscomp   conveyor_current   max 0.5 mA   0.258            0.29             0.29             0.277           0.32         0.302           0.34         0.263
   zcd       zcd_trip           -5 to 5 mA   4.85             4.45             4.49             5.18 missed     4.64         5.16 missed     4.32         5.34 missed
   zcd       zcd_current        max 100 uA   83               87.3             86.7             86.3            88.5         88.5            91.1         84.8
   buck      dead_time_min      min 0.5 ns   0.773            0.689            0.701            0.927           0.679        0.874           0.673        0.932
   buck      dead_time_max      max 2 ns     1.05             0.786            0.796            0.968           0.917        1.07            0.734        1.13
   buck      gate_edge          max 1 ns     0.618            0.571            0.563            0.731           0.56         0.716           0.56         0.731
   buck      ron_pmos           max 0.8 ohm  0.617            0.379            0.379            0.464           0.579        0.68            0.362        0.633
   buck      ron_nmos           max 0.5 ohm  0.294            0.259            0.259            0.372           0.273        0.383           0.265        0.386
   lvlshift  shifter_delay      max 5 ns     1.24             0.751            0.784            0.949           1.24         1.38            1.07         1.06
   lvlshift  shifter_no_vddl    max 0.3 V    2.6e-12          1.7e-09          1.7e-09          5.1e-08         4.8e-12      5.3e-09         1.3e-09      8.3e-09
   lvlshift  shifter_ramp_peak  max 300 mV   14.5             11.4             11.3             10.9            14.6         14.4            12.7         12.6
   lvlshift  shifter_late_peak  max 300 mV   14.5             11.4             11.3             10.9            14.6         14.4            12.7         12.6
   lvlshift  shifter_vddl_loss  max 0.3 V    2.1e-12          1.6e-09          1.6e-09          1.6e-08         4.3e-12      1.4e-09         1.3e-09      1.2e-09
   logic     logic_errors       max 0        0                0                0                0               0            0               0            0
   ========  =================  ===========  ===============  ===============  ===============  ==============  ===========  ==============  ===========  ===========

- loop_ugb misses at both slow crossings, 58.9 MHz at ss_cold_3v0_bcs and
  53.1 MHz at ss_cold_3v6, as it does at the locked slow corners. It also misses
  with fast transistors and wcs capacitors at 3.0 V (47.6 MHz cold, 45.2 MHz
  hot) and at fs_hot_3v0 (50.7 MHz). The UGB follows the capacitors more than
  the transistors. At 3.0 V and -20 C, fast transistors give 62.4 MHz with bcs
  capacitors and 47.6 MHz with wcs, while slow transistors with wcs (the locked
  ss_cold) give 44.5 MHz. The op-amp is not changed for this, and
  crossed-loop-ugb stays open.
- The least phase margin is 52.3 deg, at ff_cold_3v0_bcs.
- zcd_trip, an architecture budget, misses at the 0.5 mA/ns slope at
  ff_hot_3v0_wcs, ss_hot_3v6_bcs and fs_hot_3v0 (5.18, 5.16 and 5.34 mA early).
  At fs_hot_3v0 the trips run from 5.34 mA early to 4.86 mA late over the
  slopes, so the spread is the detector's delay times the slope range and only
  a faster detector can close it. It stays open as crossed-zcd-trip.
- The level shifters are slowest at ss_hot_3v6_bcs (1.38 ns) and hold their
  outputs below 51 nV without VDDL at every crossing.

The first run (``make crossed`` of the same day on commit 3252eba, before the
merge of main, which changed the op-amp's mirror, divider and feed-forward) gave
the same figures for startup, zcd, buck, lvlshift and logic, and 0.71 to 0.95%
on replica_corners. Its loop UGB was 61.5, 65.2, 49.6, 47.3, 69.2, 65.1 and
53.0 MHz at ss_cold_3v0_bcs, ff_cold_3v0_bcs, ff_cold_3v0_wcs, ff_hot_3v0_wcs,
ss_hot_3v6_bcs, sf_cold_3v6 and fs_hot_3v0, and its least phase margin 54.0 deg
(ff_cold_3v0_bcs). Two runs stopped:

- stab stopped at ss_cold_3v6. At OUT 1.6 V and +60 mA the AC analysis found no
  operating point: gmin and source stepping failed, and the transient operating
  point ended in 'timestep too small'. At +60 mA the replica drives 0.6 mA into
  ISENSE, and the conveyor's sink cascode XMONC (50 um, gate at vbcn, about
  1.0 V) passes only about 0.5 mA at ss and -20 C. The conveyor clipped, ISENSE
  rose to 2.11 V against OUT at 1.60 V, and every node of its loop sat near a
  rail.
  At 3.0 V (the locked ss_cold) it clipped as well (2.31 V) but converged. With
  ISENSE tied to OUT, and at +30 and +45 mA, the point converged at once (hand
  runs of the signoff deck). XMONC and the cascodes of its copies were doubled
  (100 um and 20 um, so the copy ratio stays 1/5). ISENSE now sits 4.3 mV from
  OUT at +60 mA, the point converges with gmin stepping, and the PMOS side holds
  -60 mA within about 5 mV. The comparator's delay moved from 2.68 to 2.61 ns at
  ss_cold_3v0_bcs and its threshold error from 3.9 to 3.4%.
- hyscomp stopped at sf_cold_3v6 at its first operating point, with the
  comparators disabled. In power-down most conveyor nodes hang on leakage, which
  at sf and -20 C leaves the matrix nearly singular. Each of the three
  comparators converged alone, and the three together only through the
  transient operating point. The bench now starts from the zero state with the
  supplies ramped in 20 ns, as the whole-modulator decks do. Its power-down
  current (ipd_ua, no row) now includes the settling of those nodes, 5 to 15 nA.

After the conveyor change the comparator's sign-off benches were run again at
the five locked corners on the merged commit (``signoff sim signoff/etsm.toml
replica stab --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`` and
``signoff sim signoff/etsm.toml replica --corner tt``, schematic):

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - loop_ugb
     - min 60 MHz
     - 56.6 missed
     - 44.5 missed
     - 43.7 missed
     - 72.3
     - 66.3
   * - loop_pm
     - min 50 deg
     - 58.2
     - 63.6
     - 65.7
     - 50.3
     - 52.6
   * - replica_corners
     - max 15%
     - 0.81
     - 0.85
     - 0.65
     - 1.00
     - 0.80
   * - replica_match, 20 samples
     - max 15%
     - 5.98
     -
     -
     -
     -

The replica rows are met as before. The loop figures are those of the merged
op-amp, whose UGB misses at tt and at the slow corners as etsm:spec:loop_ugb
records, and the phase margin at ff_cold is 50.3 deg against the 50.4 deg given
in the offset notes above.

The comparator also acts in the whole modulator, so its track bench was run at
the five locked corners on the same commit (``signoff sim signoff/etsm.toml track
--corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0``, schematic). Its three rows
are met:

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - RMS tracking error
     - max 60 mV
     - 34.8
     - 41.9
     - 44.9
     - 27.7
     - 28.9
   * - op-amp current
     - max 35%
     - 19.3
     - 23.6
     - 24.2
     - 18.3
     - 18.2
   * - efficiency
     - min 50%
     - 65.1
     - 69.3
     - 67.2
     - 62.1
     - 60.3

Sign-off with the extracted op-amp
----------------------------------

``make test`` on a clean clone at commit afefdc8 (31 minutes on 8 cores, 208 CPU
minutes; the spec check of signoff/etsm.toml alone took 28 minutes). The op-amp
is the extracted layout in every bench, the other blocks are schematics:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - tracking error (mV)
     - 34.9
     - 40.1
     - 42.3
     - 30.8
     - 31.0
   * - efficiency (%)
     - 65.3
     - 69.5
     - 67.3
     - 62.0
     - 59.8
   * - loop UGB (MHz)
     - 62.3
     - 48.7
     - 47.8
     - 80.3
     - 73.7
   * - phase margin (deg)
     - 60.2
     - 66.3
     - 67.7
     - 51.5
     - 54.3
   * - wake (ns)
     - 513
     - 365
     - 1467
     - 1496
     - 1493
   * - OUT after release, low and high (mV)
     - -15.1, +16.5
     - -16.8, +7.1
     - -21.7, +10.9
     - -32.5, +34.3
     - -26.6, +26.5
   * - bias start-up (ns)
     - 40.9
     - 43.5
     - 47.7
     - 34.8
     - 38.7
   * - replica ratio error (%)
     - 0.81
     - 0.85
     - 0.65
     - 1.00
     - 0.80
   * - OUT's peak in power-down (mV)
     - 64.2
     - 72.9
     - 70.5
     - 57.7
     - 58.6

The op-amp current share is 18.1% at tt and 25.8% at ss_hot, quiescent power
28.0 mW at tt, power-down current 0.56 uA at ff_hot, the replica's worst of 20
samples 8.0% and the offset 0.72 mV one sigma.

- The wake runs' raw files were plotted and read: OUT, SW, VDD and the three
  enables at tt and ss_cold, and OUT at ss_hot, ff_cold and ff_hot. EN rises at
  100 ns, and the enables follow at 140 ns (bias), 338 to 340 ns (op-amp) and
  538 ns (buck) at every corner, with OUT at its target 73 to 126 ns before the
  buck's release (the bench's printout). Before the buck starts, SW rings
  against the inductor when OUT rises, and after it falls below ground by
  about 1 V for the dead time at some falling edges. On the extracted op-amp the feed-forward leaves an inverted square
  and spikes of about 5 ns at the SW edges at ff_cold and ff_hot, and a triangle
  at ss_hot, so the wake row is met at tt and ss_cold only. On the schematic it
  was met at tt, ff_cold and ff_hot. The loop on the extracted cell is faster at
  every corner, so the closed-loop inductance is smaller and the 120 fF chosen
  on the schematic now injects too much at the fast corners.
- The phase margin on the extracted op-amp in the modulator is 51.5 deg at
  ff_cold, with the Miller zeros resized on the op-amp alone.

CPU time
--------

Minutes of each bench and fault at each corner in the sign-off of ``.ci/run`` on a
clean clone at commit 6c79789, with an empty HOME, on 8 cores. Each ngspice run is one
single-threaded job, so the time of a run from its command to its last log line is
taken as its CPU time. The model bench runs its own transistor track deck to 2.5 us
beside the track bench.

.. list-table::
   :header-rows: 1

   * - bench
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - track
     - 17.5
     - 17.6
     - 15.3
     - 21.2
     - 18.0
   * - model (with its own track run to 2.5 us)
     - 17.5
     - 17.1
     - 16.3
     - 19.5
     - 17.5
   * - wake
     - 7.9
     - 7.6
     - 6.9
     - 9.2
     - 8.3
   * - modelrun
     - 4.1
     - 4.4
     - 4.1
     - 4.2
     - 4.1
   * - logic
     - 1.8
     - 1.8
     - 1.5
     - 2.0
     - 1.8
   * - stab
     - 1.2
     - 1.4
     - 1.1
     - 1.0
     - 0.8
   * - pd
     - 1.0
     - 1.0
     - 1.1
     - 1.0
     - 0.9
   * - replica (tt with 20 mismatch samples)
     - 5.5
     - 0.4
     - 0.2
     - 0.3
     - 0.2
   * - startup
     - 0.2
     - 0.2
     - 0.2
     - 0.2
     - 0.2
   * - quiescent
     - 3.5
     - -
     - -
     - -
     - -
   * - offset (20 mismatch samples)
     - 2.3
     - -
     - -
     - -
     - -
   * - seq (Icarus, no corner)
     - 0.7
     - -
     - -
     - -
     - -
   * - flow (OpenROAD, slow and fast in one run)
     - 1.8
     - -
     - -
     - -
     - -
   * - fault threshold_ratio (modelrun)
     - 4.1
     - 4.0
     - 3.8
     - 3.4
     - 3.4
   * - fault bias_startup_open (startup)
     - 0.3
     - 0.2
     - 0.2
     - 0.2
     - 0.2
   * - fault seq_buck_first (seq)
     - 0.7
     - -
     - -
     - -
     - -
   * - opamp: stab (extracted op-amp alone)
     - 0.4
     - 0.4
     - 0.4
     - 0.3
     - 0.3
   * - opamp: fault mirror_over_out (stab)
     - 0.3
     - 0.3
     - 0.3
     - 0.3
     - 0.2

These runs sum to 297 minutes. GNU time gave 300 CPU minutes (17,883 s user and 110 s
system) and 53.3 minutes of wall time for the whole ``.ci/run``, with the build, the
layout and the unit tests. That is over CI's budget of 240 CPU minutes, and the track
and model benches take 178 of it between them. The miss stands in signoff/pending.

While the buck switches, about 60% of the track run's time points lie within 4 ns
of a switch edge, most of them in the 2 ns before it, where the comparator, the
dead-time logic and the drivers act.

Real-number model
-----------------

model/etsm.sv is the modulator in equations: the op-amp as a first stage with a
finite-gain pole, an output-stage pole and an output curve into the PA load, the
ripple feed-forward into the feedback node, the hysteresis comparator on the op-amp
current with its delay, the dead time, the switch resistances, the zero-current
detector, the inductor with its series resistance, and the supply energy. It steps
at 10 ps in Icarus. scripts/model.tcl runs the block benches at the corner
(benches/model/loop.sp and comparator.sp, buck and zcd), fits the loop and the
feed-forward to their responses, writes the parameters and runs the model on the
same envelope targets as the transistor decks.

- The first model had one output resistance, fitted at the idle point. At tt it
  was 3.4% above the transistors' tracking error (1.5 to 3.5 us), but 16.5% above at
  ss_cold and 19.3% at ss_hot, so the agreement row had no margin at the slow
  corners. The loop benches at three op-amp currents showed why: at ss_hot the
  fitted output resistance is 23.3 ohm at idle, 8.6 ohm sourcing 30 mA and
  3.3 ohm sinking 30 mA, and the track run spends most of its time away from idle.
  The fix was to fit the loop at -30, 0 and +30 mA.
- The first cut of the three-point loop took the output current as
  (stage2 - OUT) / Ro(i), with Ro set by the current of the step before. A rising
  current lowered Ro and so raised the current again, and the stage spiked by up
  to 60 mV at every switch edge and rang after the large envelope steps. The
  model was 18% above the transistors at ff_cold. The fix is an output curve
  whose slope is the fitted resistance at each current (the drive is the integral
  of Ro over the current), which is monotonic and has no such loop.
- Without the feed-forward the model's ripple left a residual of 29 mV RMS after
  the lag fit at tt, against 6 mV on transistors. A feed-forward with one
  capacitive path and one corner fitted the op-amp's SW-to-OUT response badly
  (about 30% off at 16 MHz). The op-amp has a second, resistive path behind a DC
  block (XRFF and XCFB), and the form with both paths fits within about 10%
  from 5 to 50 MHz.
- The first sign-off with the model could not run the threshold-ratio fault. The model
  took its thresholds from the comparator's own bench, whose ramps reach only about
  1.2 times the thresholds, so with the mirror at three times its ratio no trip was
  found and the model bench stopped, which is no value rather than a failed row.
  benches/model/comparator.sp ramps to four times the thresholds at 1 uA/ns, then
  finds each trip on a slow ramp around it and the delay on a step to 1.5 times it,
  at OUT 1.6 V. Under the fault it reads 43.9 mA at tt. It also takes about a third of
  the time of the comparator's own bench.
- The agreement bench's first transistor run had no sequencer. ngspice lowers the
  case of the co-simulation's path, so $ROOT in benches/sequencer.inc became
  $root, the image was not found, and ngspice ran on with a warning. The enables
  never rose and the tracking error read 1754 mV. scripts/model.tcl now reads the
  decks' includes in, reaches the image through a link in the run folder, and
  fails on that warning.
- The threshold-ratio fault (tests/faults/threshold_ratio.patch, the ITHP mirror
  at three times its ratio) must move the model's op-amp current share past 35%.
  With the ITHP threshold typed at three and at two times its value into the tt
  parameters, the final model gives 40.7% and 29.8%, against 17.9% without the
  fault. The 2x slip stays under the 35% row, as the design review expected.

- The model bench takes about 18 minutes a corner on one thread, about 12 of them
  in the transistor track run to 2.5 us, and the modelrun bench about 4 minutes. With
  them, the sequencer bench and the flow, the whole .ci/run at commit aa2e5fb took
  51 minutes on 8 cores (315 CPU minutes), of which the spec check took 41 and the
  faults 8. That run failed on the threshold-ratio fault, for the reason given
  above.

Sequencer bench and reset test
------------------------------

benches/seq_tb.sv runs rtl/seq.sv with the model, and the synthesised netlist on the
kit's cell models without it. benches/seq_reset_tb.sv starts both from the unknown
power-up state. scripts/seq_bench.tcl synthesises the RTL again in its run folder,
so a patch to it is seen, and prints failures and reset_unknowns.

- With the buck running, the inductor current of about 100 mA flows on into the PA
  load through the NMOS body diode after the switches open. In the model OUT stays
  above 50 mV for up to 58 ns after en_amp falls, against 6.7 ns with the op-amp
  alone. The bench judges OUT 100 ns after en_amp falls.
- The falling order by gate delay cannot be seen in zero delay. With the OR chain
  removed from the RTL as a trial, the bench still passed, because Icarus updates
  the flops before any assignment runs. The bench checks only that en_buck does
  not fall after en_amp. The falling order shows on transistors only, and the
  logic bench does not time it.
- EN low is the sequencer's only reset. From the unknown power-up state with EN
  high and CLK running, en_amp and en_buck stay unknown on the RTL, and all three
  on the netlist, until EN falls. In silicon the flops start at random values, so
  EN must be held low while VDDL comes up. The VDDL-valid detector holds the
  level shifters low only while VDDL is absent or falling. This is an operating
  condition in the datasheet and is not simulated on transistors.
- The model's 5 ps step made the first scenario list take 90 s a run. Shorter
  holds, OUT sampled on a 0.5 ns grid, and the netlist run without the model
  bring the bench to about a minute; the model now steps at 10 ps.

Sequencer through the stock flow
--------------------------------

flow/seq.tcl writes the flow's configuration and SDC, runs the kit's stock OpenROAD
flow to the routed design, and times it in one OpenROAD session a corner.

- Sizing the core by 30% utilisation gave a core 42 um wide, too narrow for the
  platform's TopMetal1 straps, and the floorplan stopped with PDN-0185. The die is
  fixed at 100 um with a 65 um core.
- report_worst_slack in a two-corner session printed the same worst figure under
  both corners, so each corner is timed in its own session.
- Both corners read the one SPEF that the platform's single extraction rule set
  gives, so the slow corner has no worst-case RC.
