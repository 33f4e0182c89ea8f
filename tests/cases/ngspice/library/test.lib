* A library of our own for the section reader's tests
.lib one
.param a=1
.param b=2

.include sub/one.spice
.endl one

.lib two
* a comment inside the section
.inc 'sub/two.spice'
.endl two

.lib element
.param c=3
r1 a 0 1k
.endl element

.lib missing
.include sub/none.spice
.endl missing

.lib mislabelled
.param e=5
.endl other

.lib unended
.param d=4
