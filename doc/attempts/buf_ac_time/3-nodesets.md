# buf_ac time: nodesets from another point

A later point was to start from an earlier point's solution. ngspice keeps no solution between analyses. Each
`ac`, `op` or `dc` command sets the circuit up again and its operating point starts from zero, and `.nodeset`
values are read with the netlist, with no command to set them at run time.

The effect was measured with the node voltages of the solution at CM 1.6 V (`wrnodev`, 1444 nodes) included as
`.nodeset` lines, at tt with the first Newton attempt kept.

| Nodesets | Newton iterations at CM 0.1 V | at 1.6 V | at 3.2 V | Run |
|---|---|---|---|---|
| none (present deck) | 1309 | 1224 | 933 | ngspice on the deck that signoff wrote at tt |
| all nodes, from 1.6 V | 26 | 11 | 636 | the same deck with the nodesets included |
| all but the DAC's unit nodes | 26 | not run | 636 | the same |
| buffer core only (28 nodes) | 421 | not run | 628 | the same |
| track load and bench only | 611 to 644 | not run | 639 to 888 | the same |

Every figure was the same as without nodesets. Nodesets near the solution cut a point to a few dozen
iterations, but values from one CM point do not carry to the far end of the range, and both the core's and the
load's nodes are needed. Values fixed in the deck would be wrong at the other corners and name nodes of the
extracted core, and writing them at run time needs the circuit parsed again (about 2.5 s) for each set. Not kept.
