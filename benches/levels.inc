* levels.inc: the eight DC levels
.param acode = {level == 1 ? 1 : level == 2 ? 2 : level == 3 ? 4 : level == 4 ? 8 : level == 5 ? 16 : level == 6 ? 32 : level == 7 ? 21 : 42}
.param tcode = {64 + 128 * (level - 1) + acode}
.param vdiff = {-vref + (tcode + 0.5) * 2 * vref / 1024}
.csparam tcode = {tcode}
