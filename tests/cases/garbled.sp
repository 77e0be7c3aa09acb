* deck naming a model that does not exist
vin in 0 dc 2.4
r1 in vref 1k
q1 vref in 0 no_such_model
.end
