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
