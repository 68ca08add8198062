Design review
=============

The plan was reviewed before design work by reviewers who worked concrete cases through it at
the worst corner. Findings 1 to 10 come from that review and cases A to C from a second reading
of the plan. Every figure below names its run. "signoff run" is
``signoff run signoff/ook_tx.toml`` at commit 274ce32, and "make blocks" is the block benches
at commit e3608bd (the circuits are the same at both), all on the schematic with estimated wire loads. No layout exists yet, so no
finding is closed on an extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 30 18 20

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Figure
   * - 1
     - At ss_cold the stack has about 0.15 V of overdrive, so a pair sized at tt starts in 12
       to 22 ns.
     - blocker
     - Pair sized at ss_cold with the PMOS at minimum length. The planned 24 mS (PMOS 560 um,
       NMOS 190 um) gave 7.1 mW average at tt, so the pair was scaled to 403 um and 136 um and
       the tank capacitance cut with a 33 nH coil. Start-up, not gm, is the binding figure.
     - stack_gm (make blocks), key_fast at ss_cold, average_power
     - gm_n + gm_p 18.4 mS at 0.60 mA (ss_cold), 62.4 mS at 4.50 mA (tt); t_on 8.62 ns at
       ss_cold; 5.84 mW at tt
   * - 2
     - Header and footer sized for a 5% drop degenerate the pair (gm R_on of 0.8 to 1.3).
     - major
     - Each switch at most 8 ohm at ss_cold. Both are 600 um at L = 0.15 um, equal in gate
       area.
     - switch_ron (make blocks), key_fast at ss_cold
     - header 6.85 ohm, footer 1.40 ohm at ss_cold (gm R_on 0.06)
   * - 3
     - Code 100 leaves three steps on one side, so the best code at ff_hot misses 450 MHz by
       1.2% to 1.8%, and binary steps shrink by 20% across the bank.
     - major
     - Equal large units with binary weights, every step held at or below 1.8% at ss_cold.
       The spread measured is set by the pair's drive rather than the MIM corner (+2.1% at
       ss_cold, -4.0% at ff_hot), so 450 MHz at tt lies between codes 001 and 010.
     - channel and trim_step at every corner and over 10 samples
     - error at most 0.10% (ff_hot, code 101); largest step 1.74% (ss_cold); span 10.0% at tt.
       The opposite-cap crossings have not been run (open)
   * - 4
     - The shunt MIM loads tank_p alone, so the nodes swing unequally and output power at
       ss_hot falls below -6 dBm.
     - major
     - Balance MIM on tank_n, sized per case B, and six more fixed trim units on tank_n to
       match the resistive load of the match.
     - keying (both tank amplitudes), reach, channel at tt
     - tank_n/tank_p 1.14 at tt, 1.00 at ss_cold, 1.30 at ff_hot (the last is outside the
       plan's 20%, open); reach +4.15 dBm at ss_hot
   * - 5
     - A critically damped tank needs 1.9 ns to fall 30 dB, and the damping switch has only
       about 0.1 V of overdrive at ss_cold.
     - major
     - tx_damp is 400 um, sized at ss_cold at the stack's DC level. It reads 334 ohm at the
       level the tank settles to after the edge, and a wider device did not shorten the
       decay.
     - damp_ron (make blocks), key_clean at every corner
     - 35.2 ohm at 0.74 V, ss_cold; t_off at most 5.12 ns (tt), 3.69 ns at ss_cold
   * - 6
     - The model had no kick amplitude or compression law, so it could miss the transistors by
       1.1 to 1.8 ns.
     - major
     - Not built yet: the model will carry the kick, da/dt = sigma a (1 - a^2/A^2) and the
       match lag, fitted from block benches at the same corner.
     - model_agreement
     - open (signoff/pending)
   * - 7
     - After the single zero bit the next burst enters the envelope window, so t_off reads
       19.5 ns on a good circuit.
     - minor
     - t_off is searched only up to the next rising edge less half a carrier period, and the
       measurement fails if the envelope is still above A/31.6 there.
     - tests/test_meas.py (burst after a single zero bit, envelope still high)
     - passes; t_off of the second burst reads 3.04 to 4.63 ns in the signoff run
   * - 8
     - At R_in = 150 ohm the tt power misses 0 dBm, and at 100 ohm and 2 mA the swing is short.
     - minor
     - R_in held between 100 and 130 ohm by the match and its own row.
     - match_input at every corner, reach_typical
     - R_in 115.4 to 124.9 ohm; +5.92 dBm at tt
   * - 9
     - A power-up trim search that forces the carrier would put mA into idle and a carrier into
       every zero of the benches.
     - minor
     - Not built yet: reset and bypass hold the force signal low and pass the trim pins through,
       which is the state every bench runs in today.
     - logic_reset, idle
     - idle 0.063 uA at ff_hot; logic open (signoff/pending)
   * - 10
     - The CPU budget left out several runs.
     - minor
     - Every run counted. On the schematic the whole spec check, mismatch samples included,
       takes minutes on 8 cores, well inside 30.
     - the CI log's time
     - 140 s for the spec check in the signoff run
   * - A
     - Rows required on the extracted core can pass on a schematic core with no wiring, because
       no bench includes an extracted netlist.
     - major
     - Not built yet. When the core is drawn, every ook_tx bench includes the tx_core netlist
       extracted in the same run and fails without it, and an estimated load is removed only
       where that netlist replaces it.
     - tx_core_layout in signoff/pending
     - open
   * - B
     - The match coil cancels the shunt MIM at tank_p, so a balance MIM equal to the shunt
       loads tank_n with 3.4 pF that tank_p does not see.
     - major
     - The match bench reports the net capacitance at the match input, and the balance MIM
       equals it. The tank was tuned by simulating the whole macro, so no hand budget of the
       shunt enters the carrier.
     - match (c_in_pf, c_bal_pf), channel at every corner
     - 0.664 pF at the input, 0.664 pF balance at tt
   * - C
     - An alterparam loop over the trim codes could draw new mismatch for each code, so one
       sample mixes eight chips.
     - major
     - The channel deck sets the trim pins with alter on their sources, with no reset between
       codes, and measures code 100 again at the end.
     - channel_repeat at every corner and channel_repeat_mismatch over 10 samples
     - repeat error 0% at every corner and sample

Open from simulation
--------------------

The keying run shows a fault that no row catches. At tt tank_n peaks at 2.64 V and tank_p dips
to -0.32 V, and at ff_hot 3.28 V and -0.43 V, so M2 carries up to 3.5 V from drain to gate
(the 1.8 V devices are rated for 1.98 V). The pair is sized for start-up at ss_cold and the tank
Q is about 5, so it clamps hard at the fast corners. Limiting the swing (a drive that tracks the
corner, or amplitude control that keeps the start-up kick) is open and needs the same review
before it is built.

Block benches
-------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - tt
     - ss_cold
   * - stack_gm
     - stack current (mA)
     - 4.50
     - 0.60
   * - stack_gm
     - gm_n + gm_p (mS)
     - 62.4
     - 18.4
   * - switch_ron
     - header, footer on-resistance at 1 mA (ohm)
     - 5.41, 1.26
     - 6.85, 1.40
   * - damp_ron
     - damping switch at the stack's DC level (ohm)
     - 6.0
     - 35.2
   * - damp_ron
     - damping switch at the settled tank level (ohm)
     - 11.5
     - 334
   * - driver_delay
     - worst data to switch gate delay (ns)
     - 0.288
     - 0.392
   * - driver_delay
     - skew of on to on_b (ps)
     - 21.1
     - 20.0
   * - driver_delay
     - damp falls ahead of the first switch conducting (ps)
     - 81
     - 120
   * - driver_delay
     - damp rises after the last switch opens (ps)
     - 29
     - 62
   * - core_tank
     - switch edge to 90% at tank_p (ns)
     - 0.80
     - 7.66

Not run yet
-----------

The crossings that the specification asks for before the corners count as closed (ss at
1.62 V and 0 C, ff at 1.62 V and 85 C, and each transistor corner with the opposite MIM corner)
have not been run. Mismatch is sampled at tt only, as locked.
