# Reference port named by a keyword

The top-level port list of the logic names the reference clock `ref`, which is a keyword in SystemVerilog (a pass-by-reference argument). Verilator stopped at the port list with a syntax error, and so did every tool after it.

Fix: the port is declared as the escaped identifier `\ref ` in assure_lock_logic alone, so that it keeps the name ref in every netlist and in the cocotb harness, and it is assigned at once to an internal net ref_clk that every other module uses. Instances of the top must connect it as `.\ref (net)`, with the space before the parenthesis.
