op
let start_level = v(${output})
echo "RESULT start_level $$&start_level"
