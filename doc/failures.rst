Design failures
===============

Scrambler reset test never saw a reset
--------------------------------------

The testbench first drove ``rst_n`` low from its declaration, so the asynchronous reset saw no falling edge and ``trim_q`` and the state stayed unknown. The testbench now starts ``rst_n`` unknown and drives it low after 1 ns, as a real power-up does.

``$isunknown`` on a concatenation in Icarus
-------------------------------------------

In Icarus 13 ``$isunknown({pos, neg, code, trim_q})`` inside a task reported every cycle as unknown while each signal printed as known. The checks now use a reduction XOR compared with ``1'bx``, which is exact for any unknown bit.

Adjacent LFSR fields made successive orderings dependent
--------------------------------------------------------

With each 3-bit field taken from three adjacent state bits, fifteen steps of the two-tap register leave two of a field's next bits equal to its present ones, so each ordering has only two possible successors (worst successor share 163 % off one sixth over a period). Each field now takes bits k, k+5 and k+10, and the worst successor share is 8.05 % off over a period. The own test ``tests/test_logic.py`` keeps both cases.

OTA gain far short with plain NMOS loads
----------------------------------------

The first OTA, with uncascoded NMOS loads in both stages, gave 61 to 67 dB, because sg13_lv NMOS have a poor output resistance (gds/Id of 0.5 to 0.75 per volt at L of 0.5 to 1 um). The first-stage loads and the second-stage NMOS are now cascoded, at a lower current density, which brought the gain to 73.6 dB at tt.

Common-mode oscillation of the first stage
------------------------------------------

The first stage's common mode rang at about 7.5 MHz in the start-up bench, with the outputs swinging rail to rail. The 500 kohm averaging strings and the load gates made a pole near the crossover of the local common-mode loop. A 100 fF cap_cmim across each string fixed it.

Reference current twice its target
----------------------------------

The constant-gm core sat in moderate inversion, so the weak-inversion estimate of its resistor was too small and the reference ran at 21.5 uA. The resistor went from 5 to about 7.5 kohm, which gives 10.75 uA at tt.

Loop phase read off a low-frequency lead
----------------------------------------

Gate and junction leakage on x and cmc give up to 60 degrees of phase lead at 100 Hz, so a phase referred to the first sweep point read a common-mode margin of 234 degrees. The loop bench now sweeps from 10 kHz and reads the margin from the wrapped phase.

Ladder taps 25 mV low
---------------------

The first ladder had nine segments above its centre node and seven below, so every tap sat 25 mV low and the references' common mode was 0.575 V against the input's 0.6 V. That scales a dual-pair threshold, and the outer comparators missed the bench's window. The taps are now counted from the bottom, and each segment is an rppd of 2 by 15 um (2 kohm, 12.6 uA in all).

Comparator hysteresis from the SR latch
---------------------------------------

The SR latch hung directly on the latch nodes dn and dp, whose load then depended on the state it held, which gave about 16 mV of hysteresis on a rising input. Inverters now buffer dn and dp into a NOR SR latch, so both nodes see the same load in reset.

Kickback from a common comparator tail
--------------------------------------

With one clocked tail under both pairs, the tail fell by about 0.3 V when lat rose and each pair device pulled channel charge in proportion to its overdrive. The higher tap moved enough to pull the 250 mV thresholds about 60 mV toward zero. Dummy devices on lat to cancel that charge were far too sensitive. The clock switches now sit between the pairs and the latch, so the pair sources stay at vss, and the error without mismatch is at most 4 mV at tt and 8 mV at ss_cold.

Comparator offset set by the switches and latch
-----------------------------------------------

With the switches above the pairs, the pairs start in triode, so small switches and latch devices set the offset and mismatch runs showed up to 60 mV. Switches of 8 by 0.5 um and latch devices of 4 by 0.5 um brought the worst draw to 36 mV at tt, still over the 30 mV row, and slowed the 1 mV decision to 1.3 ns at ss_cold and 1.5 ns at ss_hot. This is open.
