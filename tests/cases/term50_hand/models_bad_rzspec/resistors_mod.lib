* Hand-written test input: a garbled rzspec (letter O for zero).
* With w=4u l=0.5u: at tnom (27 C) the body is 200*0.5/4 = 25 ohm at res_typ
* and the heads 2*40e-6/4e-6 = 20 ohm, 45 ohm in all. At 127 C (dT = 100) the
* body is 25*(1+0.1+0.01) = 27.75 and the heads 20*(1-0.1) = 18, 45.75 in all.
.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6 b=0 m=1
+weff=w+0.0e-6
+rzspec=4O e-6
+rz=rzspec/w
NR1 1 bn 2 dt res_rppd L=l W=weff m=m
.model res_rppd r3_cmc
+rsh=rsh_rppd
+xw=0.0
+rc=rz
+tc1=1e-3
+tc2=1e-6
+tc1rc=-1e-3
.ends rppd
