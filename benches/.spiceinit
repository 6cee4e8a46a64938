* signoff's device reading, for standalone runs of these decks
set ngbehavior=hsa
set ng_nomodcheck
