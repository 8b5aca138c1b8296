* BUKAF half-supply reference

.subckt vcm_ref vcm vdd vss

* DIVIDER
* two equal rhigh resistors of about 1 MOhm, 0.3 uA at 0.6 V
xrt vdd vcm vss rhigh w=0.5u l=368u
xrb vcm vss vss rhigh w=0.5u l=368u

* DECOUPLING
* 0.6 pF, so that the divider's 0.5 MOhm leaves a pole near 0.5 MHz
xcd vcm vss cap_cmim w=20u l=20u

.ends vcm_ref
