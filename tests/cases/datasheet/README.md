Every number in this folder is made up for tests/datasheet.test: no simulation, signoff run
or characterisation wrote them, and they stand for no cell. The Liberty files say so in their
header comments; values.csv, which has no room for a comment, is said to be made up here.

The cell sources kv_tspc_dffand2_1.tcl and kv_tspc_div2_1.tcl and the fixtures
rate_kv_tspc_dffand2_1.tcl and rate_kv_tspc_div2_1.tcl stand in for the cells' own in a copy of
the repository, so that the pages of the merged-AND flop and the toggle do not depend on the
cells' drawing. Their Liberty cases are in the liberty folder beside this one.
