Short logs written for the parser tests in `tests/test_antenna.py`, in the form of Magic's output of the script that `layout/antenna.py` writes: the end of the extraction, the antenna check with its violation blocks, and the script's own unit and end lines. The ratios and rectangles are those that the check reported on the first drawing of cmp_core.
