"""The grader shared by every lab: `python -m plaxel grade LAB SOLUTION_DIR ... --out OUT_DIR`.

One module per concern: intake (a solution folder taken in: files copied, modules run in the sandbox, GDS and
schematics read), sandbox (bubblewrap around a student's module) and child (what runs inside it), checks (the
template conformance read from the GDS), compose (the student's cell in a mirrored two-row array beside the
reference cells), bench (the delay bench), explain (LVS and DRC results in words), items (each graded item as
points, zero or could-not-grade), plot (the PNG with DRC markers), report (report.md, scores.json, scores.csv,
the summary table), lab (what a lab's grader.py states) and run (the order of work and the workers); the items of
a storage cell: storage (write and hold) and qcrit (the critical charge against the reference's). A lab adds
plaxel/labs/labN/grader.py, its handout, starter and reference folders (and an item module here when its item
is new).

This package's __init__ imports nothing: the sandboxed child imports plaxel.grade.child with only Python and
the plaxel package visible.
"""
