* p1db fixture: an amplifier of 50 ohm ports whose open-circuit output is 4 V(IN), which never compresses
.subckt asdfda IN OUT VDD VSS IBIAS_AS IBIAS_DF
RIN IN VSS 50
EOUT drive VSS IN VSS 4
ROUT drive OUT 50
* give the bias pins a DC path
RAS IBIAS_AS VSS 2k
RDF IBIAS_DF VSS 2k
.ends
