# Loop bench lost its sequencer under a mixed-case folder

A clean-clone CI run of the project laid out under a temporary folder whose name had capital
letters (`/tmp/tmp.2TuglIXlWo`) ended SIGNOFF FAIL: the loop bench's closed loop stopped with
`measure t_cal when(WHEN) : out of interval`, because the sequencer never raised CAL.

Cause: the loop bench writes its closed-loop deck itself and put the sequencer's compiled
Verilog into it by absolute path (`$ROOT/build/rtl/sequencer.vvp`, expanded to the clone's
folder). ngspice lowercases the netlist text it reads, the d_cosim `sim_args` string with it,
so Icarus was asked for `/tmp/tmp.2tuglixlwo/...`, which does not exist. Runs in all-lowercase
folders (every run here before that one) did not show it.

Fix: the bench copies `build/rtl/sequencer.vvp` into its own run folder as `sequencer.vvp`
and names it there by the relative, lowercase path `./sequencer.vvp`. A 3 ns closed-loop run
in a folder with capital letters in its name then opened the sequencer without a warning.
The decks that the sign-off tool runs itself (acquire) passed in the same failing CI run.
