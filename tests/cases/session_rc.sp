rc step for the session tests
* 1 kohm and 1 pf: the output crosses half the step 0.693 ns after the input
vstep in 0 pulse(0 1 1n 1p 1p 10n 20n)
rload in out 1k
cload out 0 1p
.end
