# div3 testbench control block in an included file

The lock searches of `benches/blocks/div3_tb.sp` were first kept in one
`.control` file included by three corner decks. ngspice read the file, but
every line that used a `$` variable lost its text from the `$` onward,
presumably as an inline comment, so the `if` and `while` lines had no
condition and the run printed nothing useful.

The control block now sits in the deck itself. The corner comes from the
model header that the deck includes.
