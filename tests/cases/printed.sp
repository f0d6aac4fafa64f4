* prints VALUE as its result
v1 in 0 1
r1 in 0 1k
.control
op
echo "RESULT value VALUE"
.endc
.end
