# dline bench: transients stopped at 125 C

At tt and 125 C two of the band bench's 32 runs stopped with a time step too small, band 14 at 0.80 V at 2.93 ns and band 15 at 0.80 V at 1.43 ns, both named in the multiplexer's select follower (`xmux.xqfp`). The deck counted them as failed and the run gave no band figures. The step had fallen to about 1e-23 s, so the solver could not pass that point of the waveform at any step. Runs at ff, 125 C and the low supplies stopped the same way in bands 11 to 15, named in the select follower, the fan-out buffer, the serializer load or a delay-line stage (`xdl.xs3.xqb`).

The stop does not depend on the solver settings. In single runs of band 15 at 0.80 V it stayed at 1.43 ns with the default solver in place of KLU, with abstol 1e-12, itl4 of 30 or 100, trtol of 3 or 20 and chgtol 1e-12. A kick 10 ps earlier moved it 10 ps earlier, and in the bench a kick 15 ps later moved it 15 ps later, because the step grid follows the kick's breakpoints and so meets the waveform at the same points. A smaller step (120 or 200 steps a period) ran through, and so did 100 steps a period from a period estimate 2 % longer.

## Fix

A run that stops short of its end is run again at half the step, and then at a third. Only the run that reaches its end is measured. Before, a run that stopped after its fourth measured edge still gave a frequency (band 15 at 0.35 V at ff and 125 C stopped at 2.86 ns and read 1.97796 GHz, against 1.9794 GHz from the whole retried run). At CI's corners no run stops, so their runs are as before, with the same iterations and time points.

signoff voids a deck bench's run on any ngspice error in its log, and the first try's stop stays there. With the retry in the deck the tt run at 125 C went through (no failed run) but still gave no figures. The band bench is therefore a command, benches/dline.py. It runs the same deck with the corner's header and cells, accepts a stop only where the deck noted it and ran it again, fails on any other error line, and then prints the figures of benches/dline_post.py.

## Runs

| Figure | Run |
|---|---|
| band 14 and band 15 at 0.80 V stopped, no band figures, 240.6 CPU s | `signoff sim signoff/foydl.toml dline --corner tt --at temp=125`, commit 42de8c1, schematic |
| with the retry in the deck, a later kick first and half the step next: both later kicks stopped, both half steps ran through (band 15 at 0.80 V 1.8609 GHz), no failed run, run voided by signoff | the same, deck not kept, schematic |
| band 15 at 0.80 V alone: 1.8609 GHz at 200 steps a period, 1.8598 GHz at 120 | ngspice on that run's deck, schematic |
| both runs retried once at half the step, every band measured, 262.7 and 270.6 CPU s | `--corner tt --at temp=125`, commits 2be42fb and fcda165, schematic |
| six runs stopped (bands 11, 12 and 14 at 0.80 V, band 14 at 0.35 V, band 15 at both ends), five counted as failed, no band figures, 250.6 CPU s | `--corner fast --at temp=125 --at vdd=1.14 --at vdd33=3.135`, bench of commit 42de8c1, schematic |
| five runs retried once (bands 11 to 14 at 0.80 V, band 15 at 0.35 V), every band measured, 289.2 CPU s | the same, commit fcda165, schematic |
| at tt, slow and fast no run stopped, and the 32 frequencies, the band figures and alpha equal those of commit 42de8c1 | `--corner tt,slow,fast`, commits 42de8c1 and fcda165, schematic |
| the same iterations and time points as the deck of commit 42de8c1 (tt 98706 and 26461, slow 140367 and 25865), and 131.3 against 138.9 CPU s at tt, 275.3 against 273.6 s at slow | ngspice on both runs' decks side by side |
