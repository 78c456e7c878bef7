# sample_ff: decision point 9 ps late

With ref going through one follower to the clock pair and fb going straight to the master's data pair, early read 1 only when ref came at least 9 ps after fb. The master's setup time was the cause, and the trim would have carried all of it into the static phase error. A first try buffered fb, which moved the point the wrong way.

Buffering ref ahead of its follower (a cml_buf) covers the setup time and leaves the decision point about 3 ps after the fb edge at tt.

The runs that gave 9 ps and 3 ps are not recorded. No bench in the repository sweeps the reference against fb finely enough to find the decision point. The select bench (schematic) only checks that early reads correctly with the reference 20 ps before and 20 ps after the fb edge (`early_inj_off`, `early_late`).
