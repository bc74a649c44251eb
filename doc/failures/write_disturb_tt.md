# Writes of 1 disturb the column at the typical corner

The column slice of the trim bench was run at tt with the row-0 and row-15 sequence of the bench, once for
each footer code at pd = 1 and once for each pd at code 1 (schematic, one run each). Code 3 wrote and read
every access and kept all 15 other cells. Code 1 left one error, code 0 several, and code 2 lost every cell
of the column on the first write of 1, so the outcome does not follow the code in order. At pd = 3 the long
write pulse let the rails drift until cells holding the opposite value flipped, and at pd = 0 the pulse
ended before a write of 1 completed.

During a write of 1 only the narrow PMOS footer holds virGND, and its source must rise about a threshold
above ftb before it conducts. virGND can therefore rise far enough to upset the cells that hold 1, whose qb
sits on virGND, and how far it goes depends on the history of the rails and the pulse length. When the same
code-1 write followed the search's own writes in one run, it failed and took rows 1 and 15 with it, while
the same accesses from a fresh operating point passed.

Not fixed. The footer needs a clamp that bounds virGND whatever ftb is, or a write pulse that ends once the
cell has flipped, so that the droop is limited in both depth and length.

The whole macro shows the same fault. In the sign-off run of the function bench at tt (schematic) the
search ended with trim_code 1, but every write of 1 failed, both after the hold release (code 2) and after
the search (code 1), and every cell that held 1 had lost it by the end, which gave 104 errors. Writes of 0
and the cells holding 0 were correct.
