# The rings get no clock: a clock on a ring output crashed the clock-tree step, and ring frequency is measured by
# the benches, not by STA.
create_clock -name virtual -period 10

set_load 5.0 [get_ports div_out]
