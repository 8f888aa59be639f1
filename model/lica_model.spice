* lica: the behavioural model of the macro, pins in the macro's order
* Needs build/model/lica.osdi loaded (osdi line in .spiceinit, or pre_osdi) and
* one corner's card, e.g. .include build/model/lica_typ.mod, which defines lica_card.

.subckt lica rfin rfout en byp iref vdd vss
nmodel rfin rfout en byp iref vdd vss lica_card
.ends lica
