* ----------------------------------------------------------------
* trim_nominal.sp  nominal trim code, written by tools/trimcode.py
* ----------------------------------------------------------------
* code 01110, from tools/nominal_trim.json
.param trim4=0 trim3=1 trim2=1 trim1=1 trim0=0
