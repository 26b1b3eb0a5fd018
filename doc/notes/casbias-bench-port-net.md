# casbias bench: a hierarchical name of a port net is a new, floating node

What failed: a bench start-up kick written as `ikick xcb.vpc 0 ...` did nothing; VPC followed VDD as if the
source were absent.

Cause: VPC is a port of the instance xcb, so inside it the net carries the top-level name (vpc); ngspice took
`xcb.vpc` as a new node that nothing else touches. Hierarchical names reach only nets internal to a subcircuit.

Fix: force and probe a port net by its name at the level above (`ikick vpc 0 ...`); keep `xdut.net` for
inner nets such as xcb.nca.

Figures here come from the cascode-bias block bench (plain ngspice decks with a stand-in core and loads, run on 2026-12-25 outside the repository while the block was designed), not from a signoff run.
