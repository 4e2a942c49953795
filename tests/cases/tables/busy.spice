* a control loop that runs far longer than any time-out of the tests
v1 top 0 1.2
r1 top 0 1k
.control
let count = 0
while count < 1e12
  let count = count + 1
end
.endc
.end
