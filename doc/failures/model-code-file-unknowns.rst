Garbled code file read as zeros
===============================

The model testbench first read its code file with ``$fscanf`` and ``%d``. Icarus
accepts ``x`` and ``z`` as a decimal digit there, and the 2-state integer turned the
unknown into 0, so a garbled line became code 0 without an error. The testbench now
reads each code as a word, accepts only up to three decimal digits, and stops with
``$fatal`` on anything else, which a test checks.
