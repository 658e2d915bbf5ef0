* A run that ends with a non-zero exit status and no error line
v1 a 0 1
r1 a 0 1k
.control
op
echo "point 0 0 1"
quit 3
.endc
.end
