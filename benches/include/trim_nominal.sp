* ----------------------------------------------------------------
* trim_nominal.sp  nominal trim code, written by tools/trimcode.py
* ----------------------------------------------------------------
* code 10000, from tools/nominal_trim.json
.param trim4=1 trim3=0 trim2=0 trim1=0 trim0=0
