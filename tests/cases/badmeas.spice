* badmeas: a meas that cannot succeed (the node never reaches 5 V), for the error test.
.lib "@LIB@" @CORNER@
v1 a 0 pulse(0 1 1n 1n 1n 5n 10n)
r1 a 0 1k
.control
tran 0.1n 20n
meas tran tx when v(a)=5 rise=1
echo RESULT tx $&tx
.endc
.end
