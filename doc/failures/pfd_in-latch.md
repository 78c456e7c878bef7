# pfd_in: set-reset stretcher broke the operating point

The first pulse stretcher was a NOR set-reset latch cleared by a delayed copy of its own output. Its DC state is unique only through a loop of four gates, and in any bench with more than one such cell the operating point failed (NaN at the translator nodes) even at tt. We replaced it with an NMOS that discharges a small cap_cmim node while x is high and a weak PMOS that recharges it, which has no loop. The rising edge still comes straight from x, and the operating points now converge.
