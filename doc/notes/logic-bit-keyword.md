# The bit port of iq_decimator

The decimator input is named `bit`, which is a SystemVerilog keyword. Icarus (`-g2012`) stops with a syntax error on `input logic bit`, so the port is declared as the escaped identifier `\bit ` (note the space that ends it). Icarus, Yosys `read_slang` and Verilator all accept it.

A testbench connects it by name as `.\bit (net)`. d_cosim maps ports by their order in the module header, so the escaped name does not change the deck. A netlist written by Yosys carries the port as `\bit`, which the flow scripts must quote in the same way wherever they name it (pin constraints, for example).
