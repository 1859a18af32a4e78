* SUPPLY AND REFERENCES
* Up from the start, with the preload of v1 held through the operating point. During a supply
* ramp every PMOS whose gate is still at 0 V conducts from the preloaded v1, the preset ties
* among them, and at slow the preload was lost before the first cycle.
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
cdecouple vdd 0 100p
vrefp_source refp_source 0 {vrefp}
rrefp refp_source vrefp 10
cdecouple_refp vrefp 0 20p
vrefn_source refn_source 0 {vrefn}
rrefn refn_source vrefn 10
cdecouple_refn vrefn 0 20p
