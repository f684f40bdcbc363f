* ----------------------------------------------------------------
* converter_normal_mode.sp  mode pins held at normal operation
* ----------------------------------------------------------------
VM2 m2 0 0
VM1 m1 0 0
VM0 m0 0 0
