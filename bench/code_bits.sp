* ============================================================================
* code_bits.sp   trim code as six bit sources, for testbenches
* ============================================================================
* The including deck sets .param code before this file.

.param b0={vdd*(floor(code/1)-2*floor(code/2))}
.param b1={vdd*(floor(code/2)-2*floor(code/4))}
.param b2={vdd*(floor(code/4)-2*floor(code/8))}
.param b3={vdd*(floor(code/8)-2*floor(code/16))}
.param b4={vdd*(floor(code/16)-2*floor(code/32))}
.param b5={vdd*(floor(code/32)-2*floor(code/64))}

vc0 c0 0 {b0}
vc1 c1 0 {b1}
vc2 c2 0 {b2}
vc3 c3 0 {b3}
vc4 c4 0 {b4}
vc5 c5 0 {b5}
