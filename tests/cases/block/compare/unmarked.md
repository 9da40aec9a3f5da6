# Test block

## 1. Comparison

No markers here.
