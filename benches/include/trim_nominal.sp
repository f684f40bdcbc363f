* ----------------------------------------------------------------
* trim_nominal.sp  nominal trim code, written by tools/trimcode.py
* ----------------------------------------------------------------
* code 01101, from tools/nominal_trim.json
.param trim4=0 trim3=1 trim2=1 trim1=0 trim0=1
