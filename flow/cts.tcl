# Lanes must settle within 1.0 ns of the falling clk edge at the port, and the
# stock tree puts two clock buffers (about 0.5 ns at the slow corner) ahead of
# every register. The block has under twenty clock pins, so the tree is
# skipped and clk drives them from the port.
set_cts_config -skip_nets clk
