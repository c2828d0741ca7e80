# test case (tests/test_sow_items.py): an entry called out of reach with only two recorded
# attempts; the list must be refused.
shortfalls:
  core_area:
    kind: out_of_reach
    view: schematic
    corners:
      "tt/typ/typ 27C 1.2V": 0.061
    noise: 0
    noise_source: "test case"
    cause: "test case: out of reach"
    best: 0.061
    analysis: {document: "test case document", section: "Sec. 1", numbers: "area 0.061 mm2 against 0.06"}
    attempts:
      - {change: "test case change 1", run: "test case run 1", figure: "0.065 mm2"}
      - {change: "test case change 2", run: "test case run 2", figure: "0.063 mm2"}
