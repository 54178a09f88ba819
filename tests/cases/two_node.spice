* two_node.spice      Small-signal input stage with unequal halves
*
* Controlled sources stand for the devices of the input stage, with the nfet
* half at a loop gain of 0.93 and the pfet half at 0.70, as at sf_cold in the
* design review. The chain is drawn as its two diodes.

.param gm5=100e-6 gm6=100e-6 gm9=100e-6 gm10=93e-6
.param gm7=100e-6 gm8=100e-6 gm12=100e-6 gm13=70e-6
.param gm2=100e-6 gm3=100e-6 gmb5=20e-6 gmb7=15e-6
.param gds5=1e-6 gds6=2e-6 gds9=0.5e-6 gds10=1.5e-6
.param gds7=1.2e-6 gds8=2.5e-6 gds12=0.4e-6 gds13=1e-6
.param rv=20 cd5=2e-12 cd7=4e-12

* Signal current into in
iin   0   in   dc 0 ac 1

* Followers, with their wells at vr
g5    d5  in   g5  in   {gm5}
gb5   d5  in   vr  in   {gmb5}
r5    d5  in   {1/gds5}
g7    in  d7   in  g7   {gm7}
gb7   in  d7   in  vr   {gmb7}
r7    in  d7   {1/gds7}

* Mirror inputs and their poles
g9    d5  0    d5  0    {gm9}
r9    d5  0    {1/gds9}
c5    d5  0    {cd5}
g12   d7  0    d7  0    {gm12}
r12   d7  0    {1/gds12}
c7    d7  0    {cd7}

* Feedback mirrors
g10   0   g5   0   d5   {gm10}
r10   g5  0    {1/gds10}
g13   g7  0    d7  0    {gm13}
r13   g7  0    {1/gds13}

* Feedback diodes, chain and return node
g6    g5  vr   g5  vr   {gm6}
r6    g5  vr   {1/gds6}
g8    vr  g7   vr  g7   {gm8}
r8    vr  g7   {1/gds8}
g2    g5  m    g5  m    {gm2}
g3    m   g7   m   g7   {gm3}
rret  vr  0    {rv}

.control
ac lin 1 1 1
print real(v(in)) imag(v(in))
ac lin 1 1e6 1e6
print real(v(in)) imag(v(in))
.endc
.end
