powder-beacon OOK transmitter
=============================

The macro keys a 450 MHz carrier on and off with its data input. While data is one, a PMOS
header and an NMOS footer connect a current-reuse LC oscillator to the supply. The oscillator
is a PMOS (M1) and an NMOS (M2) stacked through the tank coil, so one current serves both
devices, and it has no bias or tail current. The same gate edges that close the switches also
drive two small MIM kick capacitors into the tank, so the tank starts at about a quarter of its
amplitude and the pair grows it to full swing within a few nanoseconds. While data is zero,
both switches are open, an NMOS across the tank damps the stored energy, and the macro draws
only leakage. An L-section (DC block, shunt MIM, series coil) matches tank_p into the 50 ohm
antenna, and a balance MIM on tank_n carries the net capacitance that the match leaves at
tank_p. A 3-bit MIM bank across the tank sets the carrier from static trim pins.

The core (switches, pair, damping switch, kick capacitors and trim bank) is drawn and
extracted with capacitance only. The driver, the match and the two coils are schematics.
Unless a figure says otherwise, it comes from ``signoff run`` on signoff/ook_tx.toml and
signoff/tx_core.toml at commit 826c335 with the extracted core. signoff labels the macro's rows
"on the schematic" because the driver and the match have no layout.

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

Trim
----

Each code adds or removes MIM units across the tank, so the carrier rises by 1.2% to 1.65% a
step. The code must be chosen for each part and condition. Every macro testbench therefore
sweeps the eight codes first, in the same run and mismatch sample (benches/trim_sweep.ctl),
takes the code whose carrier is nearest to 450 MHz and then runs its own stimulus at that code.
The code is printed with the figures. A power-up cycle-count search that sets the code on chip
is planned and not built yet.

Performance
-----------

The corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C, MIM high), ss_cold (1.62 V, 0 C, MIM
high) and ff_hot (1.98 V, 85 C, MIM low). Keying drives two 60 ns ones around a single zero bit
and then two 40 ns ones, so the decay is read at four falling-edge phases. The table gives the
worst of the four edges.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - Limit
   * - trim code used (carrier, MHz)
     - 011 (450.8)
     - 100 (450.3)
     - 011 (448.4)
     - 101 (452.5)
     -
   * - start-up to 90% (ns)
     - 1.90
     - 3.25
     - 4.41
     - 1.80
     - at most 9
   * - decay to -30 dB (ns)
     - 4.27
     - 4.51
     - 4.67
     - 4.19
     - at most 6
   * - output power (dBm)
     - +5.36
     - +3.55
     - +3.59
     - +6.39
     - at least -6 at ss_hot
   * - tank_p, tank_n amplitude (V)
     - 0.92, 1.05
     - 0.76, 0.82
     - 0.76, 0.78
     - 1.02, 1.32
     -
   * - PRBS7 errors at 50 and 100 Mb/s
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0
   * - average power, PRBS7 at 50 Mb/s (mW)
     - 5.15
     - 3.19
     - 2.82
     - 8.26
     - at most 6 at tt
   * - idle current (uA)
     - 0.0005
     - 0.003
     - 0.0001
     - 0.065
     - at most 2 at ff_hot
   * - carrier at code 100 (MHz)
     - 457.2
     - 450.3
     - 455.6
     - 447.4
     -
   * - best-code error (%)
     - 0.19
     - 0.07
     - 0.36
     - 0.55
     - at most 1
   * - largest trim step (%)
     - 1.42
     - 1.60
     - 1.65
     - 1.22
     - at most 1.8
   * - peak voltage on a core device (V)
     - 2.44
     - 2.01
     - 1.89
     - 3.19
     - 1.98 (stretch)

Over 20 mismatch samples the start-up time lies between 1.89 and 1.90 ns at tt and between 4.39
and 4.44 ns at ss_cold, and the decay between 4.24 and 4.32 ns at tt and between 4.66 and
4.68 ns at ss_cold. Over 10 samples the best-code error is at most 0.24% at tt and 0.38% at
ss_cold, and the largest step at most 1.42% at tt and 1.65% at ss_cold. The match presents
115 to 125 ohm at tank_p. The drawn core alone (signoff/tx_core.toml, row core_key_fast) starts
in 1.80 to 4.41 ns over tt, ss_cold and ff_hot.

.. image:: keying.png

.. image:: stream.png

.. image:: channel.png

The plots are drawn by doc/plots.py from the run folders of the same signoff run.

Crossings
---------

Outside CI, ``make crossings`` runs keying and channel at the crossings that the supply,
temperature and passive ranges allow, and idle at the hot ones (benches/crossings.toml). The
figures below come from that target at commit 826c335 with the extracted core. The supply
crossings that a row can reach are also rows in signoff/ook_tx.toml (key_fast_supply_ends,
key_clean_supply_ends, channel_supply_ends, trim_step_supply_ends and the ff_cold rows), so CI
holds them.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code (MHz)
     - Start-up (ns)
     - Decay (ns)
     - Best-code error (%)
     - Largest step (%)
   * - ss, 1.62 V, 0 C, MIM low
     - 000 (483.3)
     - 4.23
     - 4.28
     - 7.40 (missed)
     - 1.53
   * - ss, 1.62 V, 85 C, MIM low
     - 000 (477.0)
     - 3.14
     - 4.23
     - 6.00 (missed)
     - 1.48
   * - ff, 1.98 V, 85 C, MIM high
     - 111 (424.2)
     - 1.89
     - 4.37
     - 5.74 (missed)
     - 1.33
   * - ff, 1.62 V, 85 C, MIM low
     - 000 (462.3)
     - 1.93
     - 4.71
     - 2.74 (missed)
     - 1.38
   * - ff, 1.62 V, 85 C, MIM high
     - 110 (450.8)
     - 1.95
     - 4.73
     - 0.18
     - 1.50
   * - ff, 1.62 V, 0 C, MIM low
     - 000 (464.2)
     - 1.91
     - 5.28
     - 3.16 (missed)
     - 1.39
   * - ff, 1.98 V, 0 C, MIM low
     - 111 (451.1)
     - 1.75
     - 4.02
     - 0.24
     - 1.20
   * - ss, 1.98 V, 0 C, MIM high
     - 111 (449.2)
     - 1.83
     - 4.33
     - 0.19
     - 1.45
   * - tt, 1.62 V
     - 000 (448.0)
     - 3.09
     - 4.46
     - 0.44
     - 1.52
   * - tt, 1.98 V
     - 110 (450.3)
     - 1.81
     - 4.13
     - 0.08
     - 1.33

Idle current at the hot crossings is at most 0.065 uA. Start-up and decay hold at every
crossing. The channel misses where the MIM corner is opposite to the transistor corner, and at
ff with 1.62 V and MIM low. The three bits span 11.4% at ss_cold, so with the 1% window one code
may spread by at most 1.136 over every condition. The MIM corners alone move code 100 by 1.122
(455.6 to 511.1 MHz at ss, 1.62 V, 0 C), and the supply, process and temperature move it from
430.6 MHz (ss, 1.98 V, 0 C) to 488.5 MHz (ff, 1.62 V, 0 C), a ratio of 1.134. These misses are
listed in signoff/pending.

Drawn core
----------

.. image:: tx_core_layout.png

layout/tx_core.tcl draws the core in Magic from the PDK's device generators (``make gds``), and
layout/plot.py draws the picture above. The cell is 114.8 by 248.0 um (28,474 um2). The header,
M1, the damping switch, M2 and the footer form one column between the vdd and vss bands, each
device sharing a guard-ring side and a metal2/metal3 plate with its neighbour, so the stack's
series path is short and wide. Two mirrored tank rails (metal4 and metal5) run up both sides
to the coil pins. The kick, fixed and trim MIM units sit in mirrored arrays below the stack,
with dummies (both plates on vss) where an array edge would bias a unit. DRC is clean in the
PDK's KLayout deck and in Magic's full rules, and LVS matches 59 devices and 10 ports.

The extracted tank carries 165 fF (tank_p) and 261 fF (tank_n) of wiring to vss and 23 fF
across it, which lowered the carrier about 3.5% against the schematic. The tank coil was
lowered from 39 to 36.4 nH to re-centre it.

Resistance is not extracted, so the layout is held to a wiring budget worked out from the drawn
geometry and the PDK's sheet and via resistances (``klayout -zz -r layout/rbudget.py -rd
gds=build/gds/tx_core.gds``). The finger stripes count via1, metal1 along a twelfth of their
length and mcon, the plates metal2 and metal3 in parallel, and the rails metal4 and metal5 in
parallel.

.. list-table::
   :header-rows: 1

   * - Segment
     - Typical (mohm)
     - res high (mohm)
   * - vdd pin to header, header source fingers
     - 44
     - 75
   * - vtop: header drains, plate, M1 sources
     - 123
     - 216
   * - tank_p: M1 drains, plate, via3, rail to the coil pin
     - 176
     - 253
   * - tank_n: rail from the coil pin, via3, plate, M2 drains
     - 349
     - 552
   * - vbot: M2 sources, plate, footer drains
     - 294
     - 511
   * - footer source fingers, vss band to the vss pin
     - 44
     - 75
   * - series path, vdd pin to vss pin
     - 1030
     - 1681

The series path stays well under the 2.75 ohm that cost 0.38 ns of start-up at ss_cold in the
first cut. The diffusion contacts of the four stack devices add another 7.0 ohm (10.1 ohm at res
high), which the transistor models are assumed to include because they were characterised on
devices with contact rows like these.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Content
   * - tx_driver
     - three inverter chains from the data pin: on (four stages to 54/126 um), on_b (three
       stages to 55/110 um) and damp (three skewed stages to 20/2 um); PMOS that are off while
       idle use L = 0.18 um
   * - tx_switch
     - PMOS header and NMOS footer, 600 um each at L = 0.15 um
   * - tx_osc
     - PMOS M1 302 um and NMOS M2 102 um at L = 0.15 um
   * - tx_kick
     - three 12.4 um MIM units from on to tank_p and three from on_b to tank_n
   * - tx_damp
     - NMOS 80 um at L = 0.15 um across the tank
   * - tx_trim
     - 5 fixed MIM units on tank_p and 11 on tank_n, and binary bits of 1, 2 and 4 units of
       9.7 um a side, each switched to vss by a 14 um NMOS a unit
   * - tx_match
     - 16.4 pF DC block, 3.5 pF shunt, 20.2 nH series coil (Q 30), 0.66 pF balance MIM
   * - tank coil
     - 36.4 nH, Q 30, lumped model outside the core

Changes from the original design
--------------------------------

The design carries over the technique of A Novel, High-Speed Image Transmitter for Wireless
Capsule Endoscopy (Sections 3 and 4), a 0.18 um design at 1.5 V. The changes and their reasons
follow.

Supply and devices. SKY130's 1.8 V devices run here from 1.62 to 1.98 V, and at ss and 0 C the
two thresholds of the stack add to about 1.47 V, which leaves about 0.15 V of overdrive. The
pair is therefore sized at the slow, cold corner, and the PMOS keeps the minimum length, where
its threshold is lowest.

Drive and gate-capacitance matching. The published oscillator is powered from the data signal
itself. Here the data pin is a CMOS input and the stack draws milliamperes, so a tapered driver
switches a PMOS header and an NMOS footer. Their gate areas are equal, which keeps the
published matching of gate capacitance between the two driver outputs.

Start-up. The published design reaches 6 ns with the largest coil and no tail current. At
SKY130's slow corner the supply edge gives the tank only 3 to 5% of its amplitude and the loop
grows at about 0.35 per ns, so the carrier took 10.5 ns at the code that the part uses there.
The kick capacitors step the tank to about a quarter of its amplitude from the same gate edges,
with no tail current, and they replace fixed MIM units, so the tank capacitance is unchanged.
Start-up now depends on the kick: a review run on the schematic with the kick units returned
to vss took 12.5 ns at ss_cold. With the kick,
the pair could be cut to 75%, which holds the average power at tt at 5.15 mW and reduces the
drive-dependent pull of the carrier.

Tank. The coil is 36.4 nH, close to the published 34 nH, with about 3.4 pF across the tank.

Decay. The published envelope filter is two series NMOS after the oscillator. An NMOS across the
tank replaces it, so the decay is removed at its source and the match loads tank_p directly.
It is 80 um, about 30 ohm at tt, near critical damping. A much wider switch held the coil
current in a near short and slowed the decay.

Match. The published match transforms about 726 ohm. Here it presents 115 to 125 ohm at tank_p,
so that its own ring-down stays under 1 ns, and a balance MIM on tank_n evens the tank nodes.

Trim. A 3-bit bank was added, because the MIM corners, the supply and the pair's drive move the
carrier by several percent and the carrier must stay within 1% of 450 MHz.

Limitations
-----------

The tank swings beyond the rating of the 1.8 V devices at the fast corners. The largest voltage
between two terminals of a core device is 2.44 V at tt (M2 drain to body) and 3.19 V at ff_hot
(M1 gate to drain), against 1.98 V. The stretch row device_voltage prints it at every corner.
The tank nodes also differ by 29% in amplitude at ff_hot. The channel misses at the crossings
listed above. The real-number model, the trim search logic and its flow are not built yet.
