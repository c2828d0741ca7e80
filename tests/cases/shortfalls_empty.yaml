# test case (tests/test_sow_items.py): the empty list; make release-check passes it.
shortfalls: {}
