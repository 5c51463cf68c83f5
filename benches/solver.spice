* meldflash solver for the transient decks that carry the extracted comparator

* KLU solves the extracted comparators' matrices about 1.6 times faster than the
* default sparse solver. Under its default pivot threshold (pivrel=1e-3) its round-off
* on the layout with l=0.15 switches kept Newton iterating about ten times a time point
* while the comparators hold, and the searches took twice the iterations; pivrel=0.1
* brings KLU to the sparse solver's count (doc/design_notes.rst, KLU pivot threshold).
* KLU must stay out of .noise decks, which it breaks.
.option klu pivrel=0.1
