# Loop bench ran without its sequencer

The loop bench writes its own closed-loop deck and first included the SPICE levels by path.
The sequencer level names its compiled Verilog as `$ROOT/build/rtl/sequencer.vvp`, which the
sign-off tool expands in the decks it runs itself but which stayed literal in a file that
ngspice includes. d_cosim then found no module and warned of mismatched input and output
counts (6/0 and 7/0), the sequencer never left reset, and the recorded CI run simulated the
loop powered down until its time-out. The bench now puts the levels into its deck as text,
so that `$ROOT` is expanded there; a 30 ns run shows no warning.
