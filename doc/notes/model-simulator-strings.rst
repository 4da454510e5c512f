Parameter file reading in Icarus and Verilator
==============================================

The model reads its parameter file with string functions that the two simulators treat differently:

- Verilator's ``$sscanf`` returns -1 at the end of its input even after it has assigned every item, so a count of items can't tell a name-and-value line from a garbled one.
- In Icarus an automatic function with a local queue of strings crashes vvp, and ``"\r"`` in a string literal is the letter r, which cut the r off ``retime_delay_s``.

The model splits each line into words itself (whitespace by byte value, the queue at module level), checks the value's form as a decimal number with an optional exponent, and only then converts it with ``$sscanf``. tests/test_model.py runs garbled, truncated, doubled and unknown lines in Icarus.
