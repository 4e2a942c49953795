* prints a node that the circuit does not have
v1 top 0 1.2
r1 top 0 1k
.control
op
print v(elsewhere)
.endc
.end
