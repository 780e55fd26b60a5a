# div3 testbench control block in an included file

The lock searches were first kept in one `.control` file included by the tt,
ss and ff decks. ngspice read the file, but every line that used a `$`
variable lost its text from the `$` onward, presumably as an inline comment,
so the `if` and `while` lines had no condition and the run printed nothing
useful.

Each corner deck now carries its own copy of the control block. The decks
differ only in their title and the model header.
