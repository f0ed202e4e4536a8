* numerics of every deck that carries the LO path; xtrtol keeps trtol where XSPICE is present
.option reltol=2e-3 trtol=3 xtrtol=3
