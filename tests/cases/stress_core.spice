* stress_core: one leaf, as spice/lica_core.spice instantiates the real leaves
.subckt stress_core in out vdd vss
xstage in out bias vdd vss stress_leaf
.ends stress_core
