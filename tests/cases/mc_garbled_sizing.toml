# SKY130 sizing cut off inside a table header
[tia]
wn = 40.0
wp = 80.0
[csda_pair
