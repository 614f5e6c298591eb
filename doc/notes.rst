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
