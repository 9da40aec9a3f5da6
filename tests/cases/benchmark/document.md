# Test benchmark

## 1. Results

<!-- begin benchmark/report.tcl -->
old table
<!-- end benchmark/report.tcl -->

## 2. After
