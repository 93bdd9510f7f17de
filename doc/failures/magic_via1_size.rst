Via1 drawn at its cut size writes no contact
============================================

Via1 drawn at the 0.15 um cut size gave "no room for contacts" when Magic
wrote the GDS, and the metal1 and metal2 pieces were left unconnected. Magic's
via1 layer is drawn with its enclosure, so it is now painted 0.26 um square.
