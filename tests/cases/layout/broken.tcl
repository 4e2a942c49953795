# generator stand-in that stops with an error
error "generator broken on purpose"
