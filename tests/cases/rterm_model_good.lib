* rppd model in the kit's form, with made-up values, for the reader's tests
.subckt rhigh 1 2 bn
.param w=0.5e-6 l=0.5e-6
+rzspec=99e-6
+weff=w+0.5e-6
NR1 1 bn 2 dt res_rhigh L=l W=weff
.model res_rhigh r3_cmc
+rsh=rsh_rhigh
+xw=0.5
.ends rhigh

.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6 b=0 ps=0.18e-6 m=1
+postsim=0
+weff=w+0.010e-6
+leff=(b+1)*l+(2/kappa*weff+ps)*b
+rzspec=40e-6
+rz=rzspec/w

NR1 1 bn 2 dt res_rppd L=leff W=weff m=m
+nsmm_rsh=1 ; number of standard deviations for rsh

.model res_rppd r3_cmc
+rsh=rsh_rppd
+xw=0.005
+rc=rz
+smm_rsh=1.5 ; relative standard deviation for rsh [%]
.ends rppd
