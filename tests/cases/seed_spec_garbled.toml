# Deliberately bad seed spec: an unclosed table header
[guard
zt_db = 10
