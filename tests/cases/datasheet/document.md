# Case Datasheet

## 1. Timing

<!-- begin char/datasheet.tcl -->
old tables
<!-- end char/datasheet.tcl -->

## 2. After
