* nonconverge: a deck ngspice cannot solve (a loop of voltage sources), for the error test.
.lib "@LIB@" @CORNER@
v1 a 0 1
v2 a 0 2
.control
op
echo RESULT va $&v(a)
.endc
.end
