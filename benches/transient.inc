* method, tolerances and largest step of the whole-circuit transients
.options method=gear reltol=1e-3 vntol=1e-5 abstol=1e-10
.csparam max_step=0.2u
