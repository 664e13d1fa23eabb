bench that reports an error of its own
vin in 0 1
rload in 0 1k
.control
op
echo "error: the bench refuses its start"
.endc
.end
