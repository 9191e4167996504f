Logs of Magic runs of the script that `layout/antenna.py` writes, on layouts of cmp_core, kept as Magic printed them. They are inputs of the parser tests in `tests/test_antenna.py`.
