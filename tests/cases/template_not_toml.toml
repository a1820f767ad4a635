[row
height = 7.56
site = ssvbb_site
