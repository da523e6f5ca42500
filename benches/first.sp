* first: first code after a wake at any code
.param code=700
.param tcode = {code}
.param vdiff = {-vref + (code + 0.5) * 2 * vref / 1024}
.csparam tcode = {tcode}
.include first_run.inc
.end
