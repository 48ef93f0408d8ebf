case same_name -- true
case same_name -- true
