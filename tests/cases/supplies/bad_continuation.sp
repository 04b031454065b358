value on a continuation line
vcc vcc 0
+ dc 2.5 ac 0
.end
