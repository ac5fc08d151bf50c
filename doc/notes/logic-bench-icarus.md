# Logic bench: Icarus system functions

## Symptom

While the logic bench was built, a check of one changed code bit failed on a correct ramp step. `$countones(code ^ previous_code)` returned 9 or 10 in a short test where the answer is 1, in Icarus Verilog 13.0. In the same way, `$isunknown` of the 263-bit concatenation of unit_on and code did not agree with the two ports tested one by one.

## Cause

Icarus 13.0 evaluates these system functions wrongly on an expression, and on a concatenation that wide, though it counts a stored variable and a single port correctly. The cause inside Icarus was not looked into.

## Fix

The testbench stores the XOR of two codes in a variable before it counts the ones, and tests unit_on and code for X or Z one port at a time. Both points carry a comment in benches/logic/loud_logic_tb.sv. The twelve mutants tried by hand on the RTL, among them a binary code and a step of two, were each caught with these checks.

signoff reads a command bench's stderr as well as its stdout, so the logic and reset benches echo Icarus's output to stderr without its `name = N` lines (loud.icarus.remarks), and only the counts that they mean as figures are printed as figures.
