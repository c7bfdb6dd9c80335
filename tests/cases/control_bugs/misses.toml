# Planted bugs that the control unit's testbench does not catch, each with the reason. Each stays listed until
# the testbench catches it.

[[miss]]
bug = "selects_ignore_exit0"
reason = """The live latch's clear turns the demux select outer too, only later, and the RTL run lumps every \
select delay into one, so a zero-delay run cannot see the lost margin."""
