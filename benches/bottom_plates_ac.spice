* Every bottom plate at AC ground through the source that measures its current
vbp0 bp0 0 0
vbp1 bp1 0 0
vbp2 bp2 0 0
vbp3 bp3 0 0
vbp4 bp4 0 0
vbp5 bp5 0 0
vbp6 bp6 0 0
vbp7 bp7 0 0
vbp8 bp8 0 0
vbp9 bp9 0 0
vbn0 bn0 0 0
vbn1 bn1 0 0
vbn2 bn2 0 0
vbn3 bn3 0 0
vbn4 bn4 0 0
vbn5 bn5 0 0
vbn6 bn6 0 0
vbn7 bn7 0 0
vbn8 bn8 0 0
vbn9 bn9 0 0
