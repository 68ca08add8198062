powder-beacon OOK transmitter
=============================

The macro keys a 450 MHz carrier on and off with its data input. While data is one, a PMOS
header and an NMOS footer connect a current-reuse LC oscillator to the supply. The oscillator
is a PMOS (M1) and an NMOS (M2) stacked through the tank coil, so one current serves both
devices. The supply edge kicks the tank, and the carrier grows from that kick to full swing
with no bias or tail current. While data is zero, both switches are open, an NMOS across the
tank damps the stored energy, and the macro draws only leakage. An L-section (DC block, shunt
MIM, series coil) matches tank_p into the 50 ohm antenna, and a balance MIM on tank_n carries
the net capacitance that the match leaves at tank_p. A 3-bit MIM bank across the tank sets the
carrier from static trim pins.

All figures are from ``signoff run signoff/ook_tx.toml`` at commit 274ce32 on the schematic,
with estimated wire loads and no extracted layout.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - data
     - input
     - CMOS, 0 or vdd
     - 1 keys the carrier on
   * - trim2, trim1, trim0
     - input
     - static CMOS
     - carrier trim code; a higher code gives a higher carrier
   * - rf_out
     - output
     - AC, 50 ohm
     - to the antenna
   * - vdd
     - supply
     - 1.62 to 1.98 V
     -
   * - vss
     - ground
     -
     -

Performance
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - Limit
   * - start-up to 90% (ns)
     - 1.98
     - 3.44
     - 8.62
     - 1.85
     - at most 9
   * - decay to -30 dB (ns)
     - 5.12
     - 4.63
     - 3.69
     - 4.15
     - at most 6
   * - output power (dBm)
     - +5.92
     - +4.15
     - +4.23
     - +6.98
     - at least -6 at ss_hot
   * - tank_p, tank_n amplitude (V)
     - 1.00, 1.14
     - 0.83, 0.90
     - 0.85, 0.85
     - 1.08, 1.40
     -
   * - PRBS7 errors at 50 and 100 Mb/s
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0
   * - average power, PRBS7 at 50 Mb/s (mW)
     - 5.84
     - 3.52
     - 2.81
     - 9.89
     - at most 6 at tt
   * - idle current (uA)
     - 0.0004
     - 0.003
     - 0.00004
     - 0.063
     - at most 2 at ff_hot
   * - carrier at code 100 (MHz)
     - 462.3
     - 464.4
     - 472.0
     - 443.9
     -
   * - best code and its error (%)
     - 010, 0.03
     - 010, 0.05
     - 001, 0.02
     - 101, 0.10
     - at most 1
   * - largest trim step (%)
     - 1.45
     - 1.67
     - 1.74
     - 1.36
     - at most 1.8

The corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C, high MIM), ss_cold (1.62 V, 0 C, high
MIM) and ff_hot (1.98 V, 85 C, low MIM). Over 20 mismatch samples at tt the start-up time lies
between 1.98 and 1.99 ns and the decay between 4.97 and 5.19 ns. Over 10 samples the best-code
error is at most 0.08% and the largest step 1.45%.

.. image:: keying.png

.. image:: stream.png

.. image:: channel.png

The plots are drawn by doc/plots.py from the same run.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Content
   * - tx_driver
     - three inverter chains from the data pin: on (four stages to 54/126 um), on_b (three
       stages to 34/68 um) and damp (three skewed stages to 20/24 um); PMOS that are off while
       idle use L = 0.18 um
   * - tx_switch
     - PMOS header and NMOS footer, 600 um each at L = 0.15 um
   * - tx_osc
     - PMOS M1 403 um and NMOS M2 136 um at L = 0.15 um
   * - tx_damp
     - NMOS 400 um at L = 0.15 um across the tank
   * - tx_trim
     - 8 fixed MIM units on tank_p and 14 on tank_n, and binary bits of 1, 2 and 4 units of
       10.4 um a side, each switched to vss by a 14 um NMOS a unit
   * - tx_match
     - 16.4 pF DC block, 3.5 pF shunt, 20.2 nH series coil (Q 30), 0.66 pF balance MIM
   * - tank coil
     - 33 nH, Q 30, lumped model outside the core

Changes from the original design
--------------------------------

The published design powers the oscillator from the data signal itself at 1.5 V. Here the data
pin drives a tapered driver, because the pin is a CMOS input and the oscillator draws several
milliamperes. The driver switches a header and a footer whose gate areas are equal, which keeps
the published gate-capacitance matching between the two driver outputs.

The published envelope filter is a series NMOS after the oscillator. A damping NMOS across the
tank replaces it, so the decay is removed at its source, and the match loads tank_p directly.

The published match transforms about 726 ohm. Here the match presents 115 to 125 ohm at tank_p,
so that its own ring-down stays under 1 ns and the decay limit of 6 ns is met.

The pair is sized at the slow, cold corner, where SKY130's thresholds leave about 0.15 V of
overdrive from 1.62 V. The coil is 33 nH, close to the published 34 nH. A larger coil started
faster but moved the carrier over corners by more than the trim range covers.

A 3-bit trim bank was added, because the MIM corners and the oscillator's own drive move the
carrier by about -4% to +2% and the carrier must stay within 1% of 450 MHz.

Limitations
-----------

The core is not drawn, so every figure is on the schematic with estimated wire loads. The tank
is overdriven at the fast corners: in the keying run tank_n peaks at 2.6 V at tt and 3.3 V at
ff_hot while tank_p dips to -0.3 and -0.4 V, so M2 sees up to 3.5 V from drain to gate,
far beyond the rating of the 1.8 V devices. The two tank nodes also differ by 30% in amplitude
at ff_hot. The real-number model and
the trim search logic are not built yet.
