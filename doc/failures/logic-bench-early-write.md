# logic bench: a register write right after reset was lost

The first cold starts at N = 12 and 14 in tb_cold_start (model view, made-up tt parameters) locked at band 4, the band for 3.2 GHz, so the CTRL write with the new nsel had not been taken.

The bench wrote CTRL on the first clk50 cycle after rst_n rose. The register block is held in reset until the second clk50 edge after rst_n, so the write fell inside reset.

The benches now wait three clk50 cycles after rst_n before they write, and the register section gives the rule.
