# Inputs of tests/test_extraction_report.py

Every file here was written for the tests. None is extraction output or a report that sign-off wrote.

- `block.spice`: a small flat block in the form of Magic's extracted netlist, with the
  capacitances its first lines give.
- `config.toml`: three rows of the block's specification, one of each kind.
- `schematic.report.json`, `extracted.report.json`: stand-ins shaped like sign-off's
  report.json, cut to those three rows. Their figures were taken from sign-off reports of
  bias_tree. JSON carries no comment, so this file says so.
