* p1db fixture: an amplifier of 50 ohm ports whose open-circuit output is 2 tanh(2 V(IN)), gain 6.02 dB
.subckt asdfda IN OUT VDD VSS IBIAS_AS IBIAS_DF
RIN IN VSS 50
BOUT drive VSS V = 2 * tanh(2 * V(IN, VSS))
ROUT drive OUT 50
* give the bias pins a DC path
RAS IBIAS_AS VSS 2k
RDF IBIAS_DF VSS 2k
.ends
