Test fixture of `tests/test_datasheet.py`, not a sign-off run. The tree has the
layout of a run's build folder, and its figures are chosen to exercise the
datasheet script (unequal values in both orders, mismatch samples, common-mode
conditions, a model row and rows left out). They are no result of the design.
