# d_cosim shim limits a port to 32 bits

pll_ctrl has 33 output bits. ngspice's Verilator shim (`verilator_shim.cpp`, built by `vlnggen`)
reads each output port bit by bit with `1 << bit` on an int, so a 33-bit vector would return bit 0
in place of bit 32, with no warning.

The d_cosim wrapper `rtl/cosim/pll_ctrl.v` therefore has one 19-bit input vector and two output
vectors, a 32-bit one and a 1-bit one for rdata0. Verilator lists ports by width, so the 1-bit
vector comes first in d_cosim's output list, and `model/pll_ctrl.spice` connects it so. The
`cosim` rule compares the generated `outputs.h` with that order and fails the build if Verilator
ever lists them otherwise.
