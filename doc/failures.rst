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
