.subckt xfmr80 p pg s1 s2 sct
.param fl=68g fh=90g
.param k={(fh*fh-fl*fl)/(fh*fh+fl*fl)}

* At 80 GHz the PA bases take their power in rb, so at slow and hot the drive is set by the
* power that dbl80 puts into the primary. l1 is raised from 40 pH for that. It is held at 60 pH
* because at fast and cold dbl80 carries three times the current into a lightly loaded secondary.
* cs is the PA input at the fundamental halfway between fast and cold (25 fF) and slow and
* hot (39 fF), each under its own drive in the chain.
X1 p pg s1 s2 sct balun f0={fl*sqrt(1+k)} k={k} q=15 l1=60p l2=90p cp=34f cs=32f
.ends xfmr80
