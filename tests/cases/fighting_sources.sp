* two ideal sources in parallel at different values
.options LIMITS
v1 a 0 1
v2 a 0 2
r1 a 0 1k
.control
op
let va = v(a)
echo "RESULT va $&va"
.endc
.end
