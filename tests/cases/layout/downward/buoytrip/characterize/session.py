LEAD_S = 1e-9
