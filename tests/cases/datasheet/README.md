Every number in this folder is made up for tests/datasheet.test: no simulation, signoff run
or characterisation wrote them, and they stand for no cell. The Liberty files say so in their
header comments; values.csv, which has no room for a comment, is said to be made up here.

The pages of the merged-AND flop and the toggle are made from the cells' own sources in a
copy of the repository, with the Liberty cases in the liberty folder beside this one.
