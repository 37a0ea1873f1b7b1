# Control files shared between benches

The loop-gain reader, the settling check and the headroom search are control files that several benches `source`. The first draft of each began with a title line and a `.control` block. Sourcing it replaced the bench's circuit with an empty one, and the next analysis ran on nothing without an error.

Fix: each shared control file begins with the line `*ng_script`, which makes ngspice run it as a script inside the loaded circuit.

A second fault of the same draft was `if $mode = narrow`. The control language reads a bare word in a condition as a vector name, so every comparison with a word failed and the range was never switched. The stability bench now counts its passes with numbers and takes the pass's name from a list.

Note also that `alter` takes effect only when the next analysis starts, and every `ac` first solves its operating point again. A pause and `resume` in the middle of a sweep keeps the old source values. The stability bench therefore pays one pseudo-transient for each of its 54 injection runs, which is most of its 9 to 11 minutes per corner.
