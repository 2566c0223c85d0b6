# The run that breaks cnt_sh's mode-change protocol (architecture, section 1):
# benches/mode_sh4.sp with protocol = 0, so that SCK is low as LOAD falls.
# A record of what the schematic did, not a requirement: tests/test_mode_sh4.py
# runs each case on cells/cnt_sh/cnt_sh.spice at tt and asserts these outcomes,
# so that a change in behaviour is seen. Recorded from the runs of 2026-12-20
# at tt (ngspice-45); ss gave the same words (signoff sim --schematic).
#   params      the deck's parameters
#   word_mid    the word read in count mode, 2.5 ns after LOAD fell
#   word_after  the word read 2 ns after LOAD rose
#   bit_errors  the deck's figure sh4_bit_errors
#   clocked     bits whose clock K (x<k>.k) went from below 20 % of vdd, 100 ps
#               before LOAD fell, to above 80 %, 500 ps after

# From 0x0 every CI but bit 0's is high: bits 1 to 3 are clocked and take D
# (Q of the bit below, 0), so the word reads back 0x0 although they were.
[[case]]
name = "break_from_0"
params = {word = 0, load_skew_ps = 0, protocol = 0, ci0 = 0}
word_mid = 0
word_after = 0
bit_errors = 0
clocked = [1, 2, 3]

# From 0xA bits 1 and 3 are clocked and take 0 (a shift); bit 1 falling
# from 1 clocks bit 2 in count mode (a ripple): 0x4.
[[case]]
name = "break_from_a"
params = {word = 10, load_skew_ps = 0, protocol = 0, ci0 = 0}
word_mid = 4
word_after = 4
bit_errors = 3
clocked = [1, 2, 3]
