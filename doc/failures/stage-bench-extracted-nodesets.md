# stage bench: the ring's nodesets stop a deck with a renamed stage

A check of the stage bench with a stage netlist in the form that signoff extracts (devices renumbered X0, X1 and so on, wiring capacitors added) stopped before its operating-point probe with ".nodeset syntax error". benches/ring_nodesets.inc sets the inner nodes of the schematic stage's devices, such as `xdl.xs1.xcn0.1` inside a band capacitor, and gives most values as expressions like {vdd33-0.135}. ngspice 45 skips a nodeset on a node that does not exist with a warning when its value is a plain number, but stops with a syntax error when it is an expression.

The bench now writes a copy of the nodesets into each ring's folder with every {vdd33-x} and {vdd-x} worked out for the corner, and any other expression fails the bench. Both rings use that copy, so they still start from the same guesses. `fit.ring_deck`, `fit.probe_deck` and `fit.op_options` take the nodeset file as an argument for this, with the shared file as the default. The renamed stage then ran through, with 56 warnings for the nodes that it lacks.

## Runs

| Figure | Run |
|---|---|
| .nodeset syntax error | benches/stage.py by hand at tt, with a renamed copy of the schematic stage carrying 20 fF on each output. The run is not recorded |
| 56 warnings, the bench through | the same, after the repair. Its figures describe that made-up netlist only |
