* outer deck
r1 a b 1k
.include tests/cases/include_inner.spice
.include /opt/kit/models.spice
r3 c 0 3k
