# VDDmin: yield of N cells, estimates and the functional floor
