case sleeps_past_limit -timeout 1 -- sleep 5
