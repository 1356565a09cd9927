Every number in this folder is made up for tests/datasheet.test: no simulation, signoff run
or characterisation wrote them, and they stand for no cell. The Liberty files say so in their
header comments; values.csv, which has no room for a comment, is said to be made up here.

The pages of the merged-AND flop, the toggle and the divide-by-4/5 are made from the cells'
own sources in a copy of the repository. The flops take the Liberty cases in the liberty
folder beside this one, and the divide-by-4/5 takes div45_typ.lib and div45_slow.lib from
this folder. Its rows in values.csv (kv_div45_1_fmax and kv_div45_1_fmin) are made up as
well.
