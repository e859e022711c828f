# Page

Text above.

<!-- results:begin -->
stale table
<!-- results:end -->

Between.

<!-- results:levels:begin -->
<!-- results:levels:end -->

<!-- results:power:begin -->
<!-- results:power:end -->

<!-- results:merit:begin -->
<!-- results:merit:end -->

Text below.
