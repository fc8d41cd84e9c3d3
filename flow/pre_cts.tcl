# No tree on clk_ls. Its dozen clock pins lie within 50 um and the level shifter drives them
# directly, while a tree would add buffers that toggle at 200 MHz and skew the duty of gclk.
set_cts_config -skip_nets {clk_ls}
