* method, tolerances and largest step of the whole-circuit transients
.options method=gear reltol=1e-3 vntol=1e-5 abstol=1e-10
.param max_step=0.4u
.csparam max_step={max_step}
