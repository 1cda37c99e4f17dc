* HAMSUB reference ladder
.subckt hamsub_ladder vrefp vrefn tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 vss

* sixteen 100 ohm segments in 50 ohm halves
XRlow1 vrefn half1 vss rppd w=10u l=1.66u b=0 $ 50 ohm, wide for matching
XRhigh1 half1 tap1 vss rppd w=10u l=1.66u b=0 $ 50 ohm, wide for matching
XRlow2 tap1 half2 vss rppd w=10u l=1.66u b=0 $ 50 ohm, wide for matching
XRhigh2 half2 tap2 vss rppd w=10u l=1.66u b=0 $ 50 ohm, wide for matching
XRlow3 tap2 half3 vss rppd w=10u l=1.66u b=0 $ 50 ohm, wide for matching
XRhigh3 half3 tap3 vss rppd w=10u l=1.66u b=0 $ 50 ohm, wide for matching
XRlow4 tap3 half4 vss rppd w=10u l=1.66u b=0 $ 50 ohm, wide for matching
XRhigh4 half4 tap4 vss rppd w=10u l=1.66u b=0 $ 50 ohm, wide for matching
XRlow5 tap4 half5 vss rppd w=10u l=1.66u b=0 $ 50 ohm, wide for matching
XRhigh5 half5 tap5 vss rppd w=10u l=1.66u b=0 $ 50 ohm, wide for matching
XRlow6 tap5 half6 vss rppd w=10u l=1.66u b=0 $ 50 ohm, wide for matching
XRhigh6 half6 tap6 vss rppd w=10u l=1.66u b=0 $ 50 ohm, wide for matching
XRlow7 tap6 half7 vss rppd w=10u l=1.66u b=0 $ 50 ohm, wide for matching
XRhigh7 half7 tap7 vss rppd w=10u l=1.66u b=0 $ 50 ohm, wide for matching
XRlow8 tap7 half8 vss rppd w=10u l=1.66u b=0 $ 50 ohm, wide for matching
XRhigh8 half8 tap8 vss rppd w=10u l=1.66u b=0 $ 50 ohm, wide for matching
XRlow9 tap8 half9 vss rppd w=10u l=1.66u b=0 $ 50 ohm, wide for matching
XRhigh9 half9 tap9 vss rppd w=10u l=1.66u b=0 $ 50 ohm, wide for matching
XRlow10 tap9 half10 vss rppd w=10u l=1.66u b=0 $ 50 ohm, wide for matching
XRhigh10 half10 tap10 vss rppd w=10u l=1.66u b=0 $ 50 ohm, wide for matching
XRlow11 tap10 half11 vss rppd w=10u l=1.66u b=0 $ 50 ohm, wide for matching
XRhigh11 half11 tap11 vss rppd w=10u l=1.66u b=0 $ 50 ohm, wide for matching
XRlow12 tap11 half12 vss rppd w=10u l=1.66u b=0 $ 50 ohm, wide for matching
XRhigh12 half12 tap12 vss rppd w=10u l=1.66u b=0 $ 50 ohm, wide for matching
XRlow13 tap12 half13 vss rppd w=10u l=1.66u b=0 $ 50 ohm, wide for matching
XRhigh13 half13 tap13 vss rppd w=10u l=1.66u b=0 $ 50 ohm, wide for matching
XRlow14 tap13 half14 vss rppd w=10u l=1.66u b=0 $ 50 ohm, wide for matching
XRhigh14 half14 tap14 vss rppd w=10u l=1.66u b=0 $ 50 ohm, wide for matching
XRlow15 tap14 half15 vss rppd w=10u l=1.66u b=0 $ 50 ohm, wide for matching
XRhigh15 half15 tap15 vss rppd w=10u l=1.66u b=0 $ 50 ohm, wide for matching
XRlow16 tap15 half16 vss rppd w=10u l=1.66u b=0 $ 50 ohm, wide for matching
XRhigh16 half16 vrefp vss rppd w=10u l=1.66u b=0 $ 50 ohm, wide for matching

.ends
