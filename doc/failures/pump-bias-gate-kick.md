# Pump gain halved by the channel charge of the source devices

With the current sources switched at their sources, the charge bench first gave a slope of 7.7 fC per ns of offset near zero and about 10 fC/ns at ±400 ps, against 16. Each time a source array turned on, its channel took about 50 fC from its bias gate, so vbp and vbn sagged by several mV behind their 1 pF decoupling and the current came up over a nanosecond or more. The error scales with gate area over decoupling, not with overdrive, so larger capacitors alone would have needed tens of pF.

We gave each source array a dummy copy, switched the other way, with its drain on a rail and its source clamped to the vc replica like the main one. The dummy's channel forms as the main one vanishes, so the bias gates keep their charge. The slope at the typical corner became about 17 fC/ns within ±200 ps of zero and 16 fC/ns further out. The dummies cost 16 µA from each rail while their side is idle.
