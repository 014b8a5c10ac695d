osdi '/opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'
osdi '/opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi'
osdi '/opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi'
osdi '/opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi'
