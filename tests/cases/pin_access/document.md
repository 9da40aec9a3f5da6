# Case Document

## 1. Pins

The table below is generated.

<!-- begin layout/pin_access.tcl -->
stale table
<!-- end layout/pin_access.tcl -->

Text after the table.
