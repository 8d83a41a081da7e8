# Test case (written for tests/test_datasheet_table.py)

before
<!-- specification table: written by scripts/datasheet_table.py -->
STALE LINE
<!-- end of specification table -->
after
