* ----------------------------------------------------------------------
* frontend.spice   Behavioural termination and two-stage CTLE
* ----------------------------------------------------------------------
* Each stage is a lead network (zero near 2 GHz, 6 dB of peaking)
* followed by a 12 GHz pole.
.subckt frontend padp padn outp outn cal calb iref vbn_dac vcm vdd vss
vcm   vcm vss {beh_vcm}
rtp   padp vcm 50
rtn   padn vcm 50
cpadp padp vss 150f
cpadn padn vss 150f
ecalb calb vss vdd cal 1
rbias vbn_dac vss 100k

ein   d0 vss padp padn {beh_ctle_dc}
r1a   d0 d1 1k
c1a   d0 d1 80f
r1b   d1 vss 1k
e1    d2 vss d1 vss 2
r1p   d2 d3 100
c1p   d3 vss 133f
r2a   d3 d4 1k
c2a   d3 d4 80f
r2b   d4 vss 1k
e2    d5 vss d4 vss 2
r2p   d5 d6 100
c2p   d6 vss 133f
eoutp outp vcm d6 vss 0.5
eoutn outn vcm d6 vss -0.5
.ends frontend
