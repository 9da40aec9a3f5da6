# Test block

## 1. Comparison

<!-- begin block/compare.tcl -->
old table
<!-- end block/compare.tcl -->

## 2. After
