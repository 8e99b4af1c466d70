* reference and pad load of every transmitter bench
Vref VREFSRC 0 {vref}
Rref VREFSRC VREF 1k
Rterm PADP PADN 100
Cloadp PADP 0 2p
Cloadn PADN 0 2p
