# Logic bench: two Icarus 13 pitfalls

The first bench build crashed in vvp (segmentation fault in `vthread_get_rd_context_item` during compile cleanup) before printing anything.
A queue declared inside an automatic function, and the `size()` method of a module-level queue called from an automatic task, both trip it.
The bench now uses a fixed array with a count for the digit choices, and the tasks that touch the conversion plan queues are static.

The reset check then counted every clock as unknown although all outputs printed as 0 or 1.
`$isunknown` on a concatenation of the outputs returned a true value in this build.
The bench tests `(^{samp, amp, res, code, done}) === 1'bx` instead, which is unknown exactly when some bit is x or z, and a sequencer without a code reset was used to confirm that it still counts unknown outputs.
