"""pec-im2-mixer measurement code: the two-tone IIP3 extraction (im2mix.iip3)."""
