current_design yuccabuck_ctrl

create_clock -name clk -period 50 [get_ports CLK]

# RST is a clock of its own on its own port, not a generated clock: the ramp
# cell makes it from each CLK rise outside this block, so no pin here carries
# its source. Its waveform (high for the first 5 ns of each cycle) keeps its
# phase to CLK, so the paths between the two stay timed.
create_clock -name rst -period 50 -waveform {0 5} [get_ports RST]

# EN, VINOK, CLKOK, BOK and TRIP change at any time, so they are timed
# against a virtual clock asynchronous to CLK and RST. EN passes a two-flop
# synchroniser, and the others clear registers at once or are sampled.
create_clock -name async -period 50
set_input_delay 0 -clock async [get_ports {EN VINOK CLKOK BOK TRIP}]
set_clock_groups -asynchronous -group {clk rst} -group async

set_input_transition 0.5 [all_inputs]

# PWM, RUN and HOLD drive analog blocks that no clock samples: loaded, not timed
set_load 0.01 [all_outputs]

# 5 % on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
