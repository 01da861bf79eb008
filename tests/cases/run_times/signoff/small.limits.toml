# Run times test limits
kind = "models"

[[spec]]
name = "dc_error"
figure = "dc.error_lsb"
max = 2
at = { vin_code = [16.3] }

[[spec]]
name = "pd_current"
figure = "pd.i_pd_ua"
max = 2
corners = ["ff_hot"]
