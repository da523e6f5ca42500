* levels.inc: the eight DC levels of the dc, wake and power benches.
* Level l (1..8) puts the input at the centre of code 64 + 128 (l - 1) + a(l), a = 1, 2, 4, 8, 16,
* 32, 21, 42: the eight codes also differ in each of the low six bits, so a miswired or misweighted
* LSB-side plate shows (codes of the form 64 + 128 k alone leave bits 5..0 rejected every time).
* Sets tcode (the target code) and vdiff (VINP - VINN at its centre); needs level and vref.
.param acode = {level == 1 ? 1 : level == 2 ? 2 : level == 3 ? 4 : level == 4 ? 8 : level == 5 ? 16 : level == 6 ? 32 : level == 7 ? 21 : 42}
.param tcode = {64 + 128 * (level - 1) + acode}
.param vdiff = {-vref + (tcode + 0.5) * 2 * vref / 1024}
.csparam tcode = {tcode}
