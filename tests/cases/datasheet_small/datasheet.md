# small datasheet

## 1. Characteristics

The rows are listed below.

<!-- begin generated: characteristics -->
old text
<!-- end generated: characteristics -->

## 2. Status

<!-- begin generated: status -->
<!-- end generated: status -->
