# ngspice names that broke the bias benches

Two control-section names failed without a circuit fault. `let e = ...` wrote a single row because `e` is ngspice's constant, so we use whole words for vectors. `i(xname.vmeter)` inside `let` and `wrdata` stopped with "no such function as i", because the branch of a source inside a subcircuit is the vector `v.xname.vmeter#branch`, and the benches now name it that way.
