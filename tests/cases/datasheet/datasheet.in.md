# Test datasheet

<!-- run -->

Text before the table.

<!-- electrical characteristics -->

Text after the table.

<!-- strap table -->

<!-- model table -->

## The 3.3 V variant

<!-- variant characteristics -->

<!-- variant pin table -->
